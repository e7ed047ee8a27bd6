# GABLE

GABLE is a continuously tunable true-time-delay cell for one channel of a
Ka-band phased-array receiver on IHP SG13G2. It takes a 100 ohm differential
input, delays it by 0 to more than 10 ps relative to its shortest setting,
and drives a 100 ohm differential output. The delay stays flat from 20 to
40 GHz because two kinds of delay cell are cascaded: a varactor-loaded LC
line whose group delay expands toward its cut-off, and Gm-RC hops whose
group delay is flat or compresses. The line gives the continuous fine range
and three switched common-base cells give two coarse steps. One Gm-RC cell
is drawn, and every channel figure is simulated with its extracted netlist.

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

All figures below are schematic (no block is drawn yet), with estimated
wire loads, from one `signoff run signoff/ttd.toml` (the run that `make
test` makes) at the corners tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C),
ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C). Worst is the worst
corner, named beside it.

| Figure | Limit | tt | Worst | Bench |
|---|---|---|---|---|
| Relative delay at 30 GHz, code 2 | at least 10 ps | 11.57 ps | 10.57 ps (ff_cold) | sparam |
| Fine range, smallest over the codes | at least 3.5 ps | 5.25 ps | 4.83 ps (ss_hot) | sparam |
| Overlap between coarse steps | at least 0.5 ps | 2.03 ps | 0.59 ps (ss_hot) | sparam |
| Delay variation, 20 to 40 GHz, any setting | at most 1.6 ps | 1.06 ps | 1.06 ps (tt) | sparam |
| Delay variation, 25 to 35 GHz (stretch) | at most 0.8 ps | 0.72 ps | 0.72 ps (tt) | sparam |
| Gain spread at 30 GHz | at most 3 dB | 1.16 dB | 2.65 dB (ss_hot) | sparam |
| Gain spread, 12 fixed-seed mismatch samples | at most 3 dB | | 1.57 dB (tt) | sparam |
| Input \|S11\|, 20 to 40 GHz, any setting | at most -10 dB | -11.37 dB | -10.40 dB (ff_cold) | sparam |
| Mid-setting delay change, 1.71 to 1.89 V, -40 to 105 C | at most 1.0 ps | 0.53 ps | 0.85 ps (ss_hot) | drift |
| Input P1dB at 30 GHz, code 2, vtune 1.2 V | at least -6 dBm | | 0.55 dBm (ss_cold) | p1db |
| Power at code 2 | at most 75 mW | 66.4 mW | | power |
| LC section delay at most capacitance | at most 4 ps | | 3.92 ps (ff_cold) | lcline |
| Bandgap loop phase margin | at least 45 deg | | 69.9 deg (ss_cold) | stability |
| Bandgap loop gain margin | at least 10 dB | | 15.8 dB (ff_cold) | stability |
| Bias settling after a 10 us supply ramp | at most 20 us | | 0.04 us (ss_cold) | startup |
| Largest npn13G2 Vce, every code | at most 1.6 V | | 1.49 V (ff_cold) | stress |
| Largest voltage on an sg13_lv device | at most 1.32 V | | 1.32 V (ff_cold) | stress |
| Gm-RC hop delay at 30 GHz | 3.06 to 3.74 ps | 3.24 ps | 2.60 ps (ff_cold), 4.06 ps (ss_hot) | gmrc |
| Control logic bench failures, reset unknowns | 0 | 0, 0 | | logic |
| Control logic flow: setup, hold slack, route violations | at least 0 ns, 0 ns; 0 | 1.30 ns, 0.16 ns, 0 | | flow |

![Relative group delay against frequency at every setting, tt](doc/delay_tt.png)

![Input match at every setting, tt](doc/s11_tt.png)

The two plots are schematic, from the raw files of the sparam bench at tt
in the same run, drawn by `scripts/plot_delay.tcl` (`make plots`, which
needs gnuplot). Codes 0, 1 and 2 are the three colour groups.

The hop delay is a project row that is not met (see `signoff/pending`).
S21 at 30 GHz is -18.2 to -22.8 dB over the settings and corners (sparam), because
every hop loses about 3 dB into its collector load. The behavioural model,
the drawn Gm-RC cell and the datasheet are not built yet, so the model
agreement row is not measured and every figure above is schematic.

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
| gmrc_cell | ip/gmrc_cell.sp, drawn by layout/gmrc_cell.py |
| lc_line | ip/lc_line.sp |
| ind_q15 | ip/ind_q15.sp (lumped L with Q 15 at 30 GHz, not drawn) |
| out_gm | ip/out_gm.sp |
| bias_banba | ip/bias_banba.sp |
| ttd_ctrl | rtl/ttd_ctrl.sv, mapped to sg13g2 standard cells by scripts/logic_netlist.py |

Benches are in benches/ (one per figure), their Tcl measurements in meas/,
and the design notes and review in doc/.

## Building and testing

On a machine of the project's kind (IHP SG13G2 kit, ngspice, KLayout, Magic,
netgen, Yosys, Icarus Verilog, OpenROAD-flow-scripts and `signoff`
installed), with `PDK_ROOT` naming the folder that holds ihp-sg13g2 and
`FLOW_HOME` the flow folder of OpenROAD-flow-scripts:

    make         # builds every view and prints the channel's figures at tt
    make test    # tcltest suite, then signoff run on every configuration

`make layout` draws the Gm-RC cell into build/layout, and `make layout-plot`
renders doc/gmrc_cell_layout.png. `make test` runs the sign-off even when a
test fails, and fails after it.

`signoff` is the project's sign-off command and a tool the project needs. It
runs the benches at every corner and holds each figure to the
specification's limits. Only a run whose last line is SIGNOFF PASS is
signed off. Rows that are not met yet, and parts not built yet, are listed
with their reasons in `signoff/pending`, which CI prints.
