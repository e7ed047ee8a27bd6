# GABLE

GABLE is a continuously tunable true-time-delay cell for one channel of a
Ka-band phased-array receiver on IHP SG13G2. It takes a 100 ohm differential
input, delays it by 0 to more than 10 ps relative to its shortest setting,
and drives a 100 ohm differential output. The delay stays flat from 20 to
40 GHz because two kinds of delay cell are cascaded: a varactor-loaded LC
line whose group delay expands toward its cut-off, and Gm-RC hops whose
group delay is flat or compresses. The line gives the continuous fine range
and three switched common-base cells give the coarse steps. A cell can also
split its current between its two paths, which puts a state halfway between
two hops, so the five coarse states step by about half a hop. One Gm-RC cell
is drawn, and every channel figure is simulated with its extracted netlist.

```
 inp/inn ─ Cblk ─ LC line (3 pi sections, vtune) ─ Cout ─ RM ─ cell 1 ─thru─ cell 2 ─thru─ cell 3 ─thru─ dummy
                     line bias: NMOS follower from iref          │out        │out        │out
                                                                 └───────────┴─────┬─────┘
                                                                          summing node ─ out_gm ─ outp/outn
 bias_banba: PTAT currents to the cells and out_gm, flat iref to the line
 ttd_ctrl: coarse[2:0], upd, rst_n ─► thru1 split1 thru2 split2 en2 en3 gm1..gm4
```

| State | coarse[2:0] | Cell 1 | Cell 2 | Cell 3 | out_gm gm, times slice 0 |
|---|---|---|---|---|---|
| 0 | 0 | out | off | off | 1.00 |
| 1 (half a hop) | 1 | split | out | off | 1.36 |
| 2 (one hop) | 2 | thru | out | off | 1.54 |
| 3 (one and a half hops) | 3 | thru | split | out | 2.10 |
| 4 (two hops) | 4 to 7 | thru | thru | out | 2.37 |

vtune at 0 V gives the least delay and 1.2 V the most. With every logic
output at 0 V (also with the logic supply off) the channel is in state 0
with cells 2 and 3 bypassed. The logic drives gates only: every lowering
depth, the split cell's levels and the out_gm slice currents come from the
blocks' own bias, and the logic only switches them.

## Results

Every figure below runs the kit's RF MOS model (`rfmode=1`) on each MOS
that carries the 30 GHz signal. Extracted figures come from the
`signoff run signoff/ttd.toml` that `.ci/run` made on a clean clone of
commit 634e540, in which the three Gm-RC cells are the extracted netlist of
the drawn cell, at tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C), ss_cold
(1.71 V, -40 C), ff_cold (1.89 V, -40 C) and ff_hot (1.89 V, 105 C). In
that run one power-up run stopped (see below); the power-up figures come
from `signoff sim` runs of the mended bench at every corner. That run
printed only the rows that failed, so the npn, operating-point and logic
stress figures are from single `signoff sim` stress runs of the
five-state channel before the bias change of commit 60e1098, and the
noise figure from `signoff sim signoff/ttd.toml noise --corner tt` (no row
uses it, so the sign-off does not run it). The drawn cell's own row comes
from `signoff run signoff/gmrc_cell.toml`. Schematic figures come from
`signoff sim` with `--schematic` at tt.
Worst is the worst corner, named beside it, and a row marked pending is
listed in `signoff/pending` with its reason and attempts.

| Figure | Limit | Schematic, tt | Extracted, tt | Extracted, worst | Bench |
|---|---|---|---|---|---|
| Relative delay at 30 GHz, state 4 | at least 10 ps | 8.92 ps | 11.30 ps | 10.19 ps (ff_cold) | sparam |
| Fine range, smallest over the states | at least 3.5 ps | 4.11 ps | 4.10 ps | 3.69 ps (ss_hot) | sparam |
| Overlap between coarse states | at least 0.5 ps | 2.59 ps | 1.81 ps | 0.70 ps (ss_hot) | sparam |
| Half states, place in their hop at vtune 0 and 30 GHz (no limit) | | 0.61 to 0.64 | 0.61 to 0.65 | 0.35 (ss_hot) to 0.83 (ff_cold) | sparam |
| Delay variation, 20 to 40 GHz, any setting | at most 1.6 ps | 1.24 ps | 1.49 ps | 2.33 ps (ss_hot), pending | sparam |
| Delay variation, 25 to 35 GHz (stretch) | at most 0.8 ps | 0.69 ps | 0.92 ps | 1.09 ps (ss_hot) | sparam |
| Gain spread at 30 GHz | at most 3 dB | 0.99 dB | 1.62 dB | 2.12 dB (ff_cold) | sparam |
| Gain spread, 12 fixed-seed mismatch samples at tt and ss_hot | at most 3 dB | | 1.93 dB | 2.51 dB (ss_hot) in the 9 of 12 seeds that ran; seeds 3, 7 and 12 stop on an operating point; pending | sparam |
| Overlap, the same 24 mismatch samples (no row of its own) | at least 0.5 ps | | 1.59 ps | 0.51 ps (ss_hot, same 9 seeds) | sparam |
| Input \|S11\|, 20 to 40 GHz, any setting | at most -10 dB | -12.56 dB | -12.52 dB | -11.45 dB (ss_cold) | sparam |
| Beam squint at 45 deg, 20 to 40 GHz (stretch) | below 1 deg | no 45 deg setting | no 45 deg setting | 4.77 deg (ss_cold); no 45 deg setting at tt, ff_cold and ff_hot | sparam |
| Largest relative phase delay at 30 GHz (no limit) | | 7.14 ps | 8.70 ps | 7.47 ps (ff_cold) | sparam |
| S21 at 30 GHz, smallest and largest (no limit) | | -17.95, -16.96 dB | -17.47, -15.85 dB | -20.20 dB (ss_hot) | sparam |
| Mid-setting delay change, 1.71 to 1.89 V, -40 to 105 C | at most 1.0 ps | | 0.44 ps | 0.69 ps (ss_hot, ss_cold) | drift |
| Input P1dB at 30 GHz, state 4, vtune 1.2 V | at least -6 dBm | | 3.87 dBm | 0.75 dBm (ss_cold) | p1db |
| Power in state 4 | at most 75 mW | | 68.27 mW | | power |
| LC section delay at most capacitance | at most 4 ps | | 3.78 ps | 3.84 ps (ff_cold) | lcline |
| Bandgap loop phase margin | at least 45 deg | | 91.0 deg | 71.9 deg (ss_cold) | stability |
| Bandgap loop gain margin | at least 10 dB | | 17.6 dB | 15.9 dB (ff_cold) | stability |
| Bias settling after a 10 us supply ramp | at most 20 us | | 0 us | 0.06 us (ss_cold, ff_cold) | startup |
| Wrong states after power-up in state 3, both supply orders, logic off | 0 | | 0 | 0 (every corner) | powerup |
| Largest npn13G2 Vce, states, code changes, drives | at most 1.6 V | | 1.54 V | 1.58 V (ff_cold) | stress |
| Largest voltage across any sg13_lv device, logic included, at the operating points | at most 1.32 V | | 1.20 V | 1.32 V (ff_cold, the logic at vdd_logic 1.32 V) | stress |
| Largest voltage across an analog sg13_lv device, code changes at -6 dBm, vtune 1.2 V | at most 1.32 V | | 1.377 V | 1.377 V (tt), 1.369 V at best, pending | stress |
| Largest voltage across a logic device over the code changes, and the same cell into an equal capacitor (no limit) | | | 1.50 V, 1.31 V | 1.62 V, 1.42 V (ff_cold) | stress |
| Line settling after a code change, to 5 mV (no limit) | | | 40 ns | 88 ns (ss_hot, with 150 ns holds) | stress |
| Largest voltage across an analog sg13_lv device at the 10 dBm drive | at most 1.32 V | | 1.90 V | 1.93 V (ss_cold), 1.88 V at best, pending | stress |
| Noise figure at 30 GHz, states 0 and 4 (no limit) | | | 23.2 dB, 25.9 dB | tt only | noise |
| Gm-RC hop delay at 30 GHz | 3.06 to 3.74 ps | 2.72 ps | 3.98 ps | 3.29 ps (ff_cold), 4.63 ps (ss_hot), pending | gmrc |
| Gm-RC hop compression, 20 less 40 GHz | at most 0.67 ps | 0.11 ps | 0.19 ps | 0.91 ps (ss_hot), pending | gmrc |
| Half step in the block bench, place in its hop at 20, 30, 40 GHz (no limit) | | 0.98, 0.86, 0.69 | 0.95, 0.82, 0.60 | 0.73, 0.47, 0.16 (ss_hot) | gmrc |
| Hop delay variation of the drawn cell alone | at most 1.6 ps | 0.15 ps | 0.19 ps | 0.91 ps (ss_hot) | gmrc (gmrc_cell) |
| Control logic bench failures, reset unknowns | 0 | | 0, 0 | | logic |
| Control logic flow: setup, hold slack, route violations | at least 0 ns, 0 ns; 0 | | 1.31 ns, 0.16 ns, 0 | | flow |

The Gm-RC cell is sized on its extracted netlist, whose wiring adds about
1.3 ps to the hop, so its schematic alone gives a 2.73 ps hop and a 9.07 ps
range at tt.

The drawn Gm-RC cell is clean in the kit's DRC deck and matches its
schematic in LVS (`signoff run signoff/gmrc_cell.toml`, SIGNOFF PASS). Its
area is 20,395 um2.

![Drawn Gm-RC cell](doc/gmrc_cell_layout.png)

![Relative group delay against frequency at every setting, tt](doc/delay_tt.png)

![Input match at every setting, tt](doc/s11_tt.png)

The delay and match plots are drawn by `scripts/plot_delay.tcl` (`make
plots`, which needs gnuplot) from the raw files of the sparam bench at tt
with the extracted cell, from the clean-clone run. States 0 to 4 are the
five colour groups.

The half states land at 0.35 of their hop at ss_hot and at 0.80 to 0.83 at
ff_cold (vtune 0, 30 GHz), so the overlap is met at every corner, but a
half state at ss_hot compresses by about 1.5 ps toward 40 GHz, and the full
states still expand at vtune 1.2 V, so the delay variation misses. That
row, the hop rows, the mismatch gain spread at ss_hot (three seeds stop on
an operating point), the lv stress at -6 dBm and at the 10 dBm drive and a
miss of a crossed corner stand in `signoff/pending` with their reasons,
and the attempts are recorded in doc/design_notes.rst. The behavioural model
and the datasheet are not built yet, so the model agreement row is not
measured.

`.ci/run` on a clean clone of 914419a passed in 4150 s. The run of
634e540 took 3697 s on the 8 cores with three other simulations beside it,
and failed on one power-up run (ff_hot, logic supply first), which stopped
on a time step of 2.5e-20 s as VCC ramped after the bias change. The bench
now takes steps of at most 5 ns, and its fifteen runs read 0 wrong states
(1.5 to 2.5 minutes each with the machine full). In the run of 634e540 the
runs that took longest were sparam at ff_hot (20 minutes), at ss_hot
(19 minutes) and its mismatch seeds at ss_hot (8 to 19 minutes), so a
sparam run at ss_hot still takes more than half of the bench's 30 minute
limit when the cores are shared. At ss_hot each operating point with cell
2 on takes 1400 to 3100 Newton iterations of gmin stepping, against 100 to
300 at tt, because of the HBTs' self-heating at 105 C (design notes). On a
quieter machine a sparam run took 100 s at tt and 12.8 minutes at ss_hot,
p1db 8.7 minutes and stress 8.0 minutes at ss_hot, gmrc 40 s at ss_cold
(18 minutes before the pivot threshold, on a transient operating point)
and the drawn cell's whole sign-off 95 s. The p1db bench now steps from -6
to 8 dBm, which brackets the 1 dB point at every corner. A later `.ci/run`
of 46747aa was started on a clean clone, and its result is not in this
file.

`make seeds` runs the sparam deck of mismatch sample 1 with seeds 13 to 40
at tt and ss_hot, outside CI, and writes every seed's figures and failures
to doc/seeds.txt. It has been tried on one seed (13 at tt: gain spread
1.32 dB, overlap 1.80 ps), and has not yet been run whole.

`make crossed` runs the block benches and the channel's sparam and power
benches at nine corners that cross process, passives, supply and
temperature inside the specification's ranges, outside CI. It has not been
rerun whole on the five-state channel. The stability and startup benches
were run at all nine crossings after the bias change and meet their rows
there (69.3 deg and 15.9 dB at worst). What failed there is listed in
doc/design_review.rst, section "Crossed corners".

## Ports

| Pin | Function |
|---|---|
| vcc | 1.71 to 1.89 V analog supply |
| vdd_logic | 1.08 to 1.32 V control logic supply |
| gnd | ground |
| inp, inn | RF input, 100 ohm differential, AC coupled |
| outp, outn | RF output into 100 ohm differential, AC coupled or floating. The load must have no DC path to ground, because each pin has a 50 ohm pull-up to vcc inside out_gm. |
| vtune | fine delay, 0 to 1.2 V |
| coarse0, coarse1, coarse2 | coarse code, logic levels; 4 to 7 select state 4 |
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
