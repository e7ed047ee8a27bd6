# GABLE

GABLE is a continuously tunable true-time-delay cell for one channel of a
Ka-band phased-array receiver on IHP SG13G2. It takes a 100 ohm differential
input, delays it by 0 to more than 10 ps relative to its shortest setting,
and drives a 100 ohm differential output. The delay stays flat from 20 to
40 GHz because two kinds of delay cell are cascaded: a varactor-loaded LC
line whose group delay expands toward its cut-off, and Gm-RC hops whose
group delay is flat or compresses, with the common path compressing by about
what the line expands at mid-range. The line gives the continuous fine range
and three switched common-base cells give two coarse steps.

```
 inp/inn ─ Cblk ─ LC line (3 pi sections, vtune) ─ Cout ─ RM ─ cell 1 ─thru─ cell 2 ─thru─ cell 3 ─thru─ dummy
                     line bias: NMOS follower from iref          │out        │out        │out
                                                                 └───────────┴─────┬─────┘
                                                                          summing node ─ out_gm ─ outp/outn
 bias_banba: PTAT currents to the cells and out_gm, flat iref to the line
 ttd_ctrl: coarse[1:0], upd, rst_n ─► h1, h2
```

| Coarse code | Path | Cells on | out_gm slices on |
|---|---|---|---|
| 0 | cell 1 out | 1 | 1 |
| 1 | cell 1 thru, cell 2 out | 1, 2 | 1, 2 |
| 2, 3 | cells 1 and 2 thru, cell 3 out | 1, 2, 3 | 1, 2, 3 |

vtune at 0 V gives the least delay and 1.2 V the most. With every logic
output at 0 V (also with the logic supply off) the channel is at code 0 with
cells 2 and 3 bypassed.

## Results

RESULTS

## Ports

| Pin | Function |
|---|---|
| vcc | 1.71 to 1.89 V analog supply |
| vdd_logic | 1.08 to 1.32 V control logic supply |
| gnd | ground |
| inp, inn | RF input, 100 ohm differential, AC coupled |
| outp, outn | RF output into 100 ohm differential |
| vtune | fine delay, 0 to 1.2 V |
| coarse0, coarse1 | coarse code, logic levels |
| upd | code latch is transparent while high |
| rst_n | clears the code to 0 while low |

## Blocks

| Block | File |
|---|---|
| ttd_channel | ip/ttd_channel.sp |
| gmrc_cell | ip/gmrc_cell.sp |
| lc_line | ip/lc_line.sp |
| ind_q15 | ip/ind_q15.sp (lumped L with Q 15 at 30 GHz, not drawn) |
| out_gm | ip/out_gm.sp |
| bias_banba | ip/bias_banba.sp |
| ttd_ctrl | rtl/ttd_ctrl.sv, mapped to sg13g2 standard cells by scripts/logic_netlist.py |

Benches are in benches/ (one per figure), their Tcl measurements in meas/,
and the design notes and review in doc/.

## Building and testing

On a machine of the project's kind (IHP SG13G2 kit in `$PDK_ROOT`, ngspice,
Yosys, Icarus Verilog, OpenROAD-flow-scripts and `signoff` installed):

    make         # builds every view and prints the channel's figures at tt
    make test    # tcltest suite, then signoff run on every configuration

`signoff` is the project's sign-off command and a tool the project needs. It
runs the benches at every corner and holds each figure to the
specification's limits. Only a run whose last line is SIGNOFF PASS is
signed off. Rows that are not met yet, and parts not built yet, are listed
with their reasons in `signoff/pending`, which CI prints.
