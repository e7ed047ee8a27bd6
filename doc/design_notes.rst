Design notes
============

Each entry is a failure met while designing, with its cause and the fix that
the design now carries. Figures are schematic, from the bench named.

Gm-RC cell
----------

Base bias collapsed
   The first replica (0.13 mA) fed both bases, the base-lowering dividers and
   the control inverters. It fell from 1.13 V to 0.78 V, the emitters sat at
   7 mV and the tails ran in triode (hop bench at tt). The replica now runs
   at about 0.5 mA, the base feeds are 1.5 kohm, and the inverter pull-ups
   are 100 kohm rhigh, so the loads are small and nearly the same in both
   switch states.

One real pole could not reach the hop delay
   With the coupling capacitor straight into the next emitter (7.5 ohm a
   side) the hop gave 2.0 ps, and added MOS capacitance only bought
   compression: 3.1 ps at 30 GHz came with 0.95 ps of compression (gmrc
   bench, tt). A 50 ohm rppd in each base makes the next emitter inductive
   (about rb/wT), which gives the interstage a complex pole pair. At that
   stage (Nx=4, 50 ohm base resistors), a 35 fF MOS capacitor and a 12 ohm
   series rppd gave a hop of 3.55 ps, flat to 0.03 ps from 20 to 40 GHz.

MOS capacitor type
   An sg13_hv_pmos with its gate on the collector (about 1.45 V) and the
   well at ground was expected to accumulate, but gave only 3.8 fF/um2 at
   1.5 V. An sg13_hv_nmos in inversion gives 4.7 fF/um2, flat above 0.9 V of
   gate voltage, which the collector always exceeds. An lv device would see
   more than 1.2 V across its oxide.

Resistors under the kit's minimum length
   The base resistors (0.1 um), the series resistors (0.2 um), RM and the
   dummy loads (0.35 to 0.45 um) were shorter than the 0.5 um that the
   rppd PCell draws. They are now 0.5 um long and wider for the same
   value. Their larger area added substrate capacitance, and the hop at
   ss_hot grew from 3.93 to 4.06 ps, which took the overlap at ss_hot from
   0.74 to 0.59 ps.

Floating node behind the last cell
   The coupling capacitor of the last cell's thru output had no DC path, so
   the operating point failed with a singular matrix and ngspice fell back
   to a transient operating point without an error. Cell 3 now drives a
   dummy rppd load, in the channel and in the benches.

Emitters low at ss_hot
   At ss_hot the emitters sat at 0.19 V, because the base current dropped
   0.12 V across the 3 kohm base feeds and the replica runs at a lower
   current density than the switch transistors. Base feeds of 1.5 kohm and
   a stronger replica raised them to 0.22 V (gmrc bench).

Hop delay spread over the corners
   With Nx=4 and 50 ohm base resistors the hop was 3.55 ps at tt but 4.42 ps
   at ss_hot and 2.81 ps at ff_cold (gmrc bench), and the channel missed
   its overlap (-0.10 ps) and gain spread (4.4 dB) at ss_hot. At 105 C the
   PTAT tail reaches 5.7 mA a side, which pushed the Nx=4 switch toward high
   injection. Nx=8 with 24 ohm base resistors gives 3.24 ps at tt, 4.06 ps
   at ss_hot and 2.60 ps at ff_cold, with the loss within 2.6 to 3.5 dB
   (gmrc bench, after the resistors were redrawn at the kit's minimum
   length, see below).
   The remaining spread comes from the HBT itself. With every external
   capacitor and base resistor removed, the hop still has about 1.9 ps that
   moves by -19 to +31% between hbt_bcs and hbt_wcs, spread over cjc, tf,
   cje, rcx and rbx. Moving more of the hop onto MOS capacitance (gates from
   base to emitter) narrowed the spread to -14 to +20% but made the hop
   compress by up to 0.38 ps, and the channel then missed its delay
   variation and input match, so that version was not kept. The project row
   hop_delay (3.06 to 3.74 ps) stays open. The range and overlap rows hold
   at every corner because the fine range was sized for this spread (see
   the line entries).

Common path compressed too much
   After the change to Nx=8 the channel varied by 1.63 ps at ss_hot. Code 0
   compressed by 1.27 ps at vtune 0 and 0.06 ps at vtune 1.2 V (tt), so the
   common path compressed about 0.7 ps more than the line expands at mid
   vtune. Most of it was the summing-node pole (33 to 40 ohm against the
   out collectors of three cells and out_gm's inputs). The summing loads
   went from 40 to 33 ohm, and the worst variation is now about 1.07 ps.

LC line
-------

Input match at least capacitance
   With the varactor's own capacitance ratio of about 3.9, Z0 moved from
   about 40 to 76 ohm over vtune and S11 reached -6.9 dB at vtune 0
   (sparam, tt). Inverted lv gates on a fixed bias now make part of each
   node's capacitance, which cuts the ratio, and the inductors were raised
   to keep Z0 near 50 ohm at the geometric mean. Being oxide like the
   varactors, the fixed part keeps the ratio across process, where fixed
   cap_cmim had spread the fine range by -11 to +11% (lcline bench). RM went
   from 40 to 47 ohm, because with the Nx=8 cell the line end needed more
   resistance at least capacitance.

Fine range, overlap and input match traded at the corners
   The hop moves from about 2.6 ps (ff_cold) to 3.9 ps (ss_hot), so the
   overlap is tightest at ss_hot and the total range at ff_cold, and both
   need the fine range to grow. A larger fine range means more inductance
   or capacitance and a longer section at ff_cold (limit 4 ps), and less
   fixed capacitance means a worse match at vtune 0. The kept point is
   141 pH with 8 fF of fixed gate a node: 3.92 ps a section at ff_cold,
   overlap 0.59 ps at ss_hot, range 10.57 ps at ff_cold and S11 -10.4 dB
   at worst (sparam and lcline benches, four corners).

Varactor bias could not track the threshold
   The line sat at the emitter level of cell 1, so nothing could move the
   varactor bias with the NMOS threshold. The line is now AC coupled to RM
   and biased one NMOS threshold below a flat voltage, made from the flat
   reference current of the bias block by an lv NMOS follower whose body
   bias equals the varactors'.

Mid-setting drift from the steep C-V step
   One lv varactor swings its whole capacitance within about 0.3 V, and at
   vtune 0.6 V the line sat in the middle of that step. The mid-setting
   delay then moved by 2.3 ps at tt from -40 to 105 C (drift bench), most of
   it from the line, because the follower (2 um wide at 24 uA) ran near its
   zero-TC current and did not follow the threshold. Each node's varactor
   is now split over four gate taps at 1, 0.88, 0.78 and 0.7 of vtune,
   which spreads the step over about 0.5 to 0.9 V. The follower is 128 um
   wide at about 10 uA, in weak inversion, so the line bias rises a little
   faster than the threshold falls. The line's mid-setting delay then drops
   slightly with temperature and cancels most of the hop and common-path
   drift (about +0.33 ps each). The drift is now 0.53 to 0.85 ps.

Follower drain over the lv limit
   At 10 uA the wide follower dropped only 0.26 V across its 26 kohm drain
   resistor, so its drain sat near 1.6 V and the stress row read 1.64 V at
   ff_cold (full sign-off run). The drain now hangs on the fixed-gate bias
   (1.0 to 1.1 V), and the drain resistor is gone. The row reads 1.32 V,
   set by vdd_logic on the logic-driven gates.

Channel
-------

Wire-load model
   The kit's cparasitic element scales its value by cap_cpara, which no
   corner library defines, so the estimated wire loads are plain capacitors
   in ttd_channel.

Operating point lost during a bias change
   A version of the bias block with its amplifier driving an NMOS made the
   channel's operating point fail, and ngspice fell back to a transient
   operating point that gave NaN. The sparam bench stopped at its first
   operating-point check and gave no figure. The block was reverted (see the
   bias entries). Note that the emitter check alone would not catch a bias
   that is nearly off but converged: e1p still read 0.33 V in such a run.
   The channel benches now also require the tail-diode voltages of cell 1
   and out_gm above 0.4 V and the line reference above 0.2 V.

Output stage gain, tried and dropped
   Halving the emitter degeneration of every out_gm slice raised S21 by
   about 3 dB and left the input P1dB unchanged (0.48 dBm at ss_cold, so
   compression is set before out_gm), but the worst delay variation rose
   from 0.83 to 1.36 ps at ss_hot (sparam and p1db benches). The
   degeneration was kept, to hold that margin for the extracted cell.

Several corners in one sim command
   ``signoff sim`` with a list of corners stopped with "there is no file
   ip/ttd_ctrl.sp", because the generated logic netlist had only a
   ``netlist`` key. Giving the ttd_ctrl cell ``schematic`` too (the same
   generated file) fixed it.

Channel gain
   S21 at 30 GHz is about -19 to -23 dB, because each hop loses about 3 dB
   into its collector load and the summing loads are low to keep the
   summing-node pole small. No row limits the gain, and the low gain is the
   reason the input P1dB lies well above its limit.

Stress margin of logic-driven gates
   Every lv gate driven by ttd_ctrl sees exactly vdd_logic, so the stress
   row lv_stress reads 1.32 V at ff_cold (vdd_logic 1.32 V) against its
   1.32 V limit. It passes at equality.

Bias
----

PTAT current moved with the supply
   The PTAT outputs moved by 6% from 1.71 to 1.89 V, because the bandgap
   amplifier's output sat at VCC - Vsg while its mirror diode sat at Vgs and
   its gain was about 180. Long 8/8 loads whose Vgs (about 0.9 V) is near
   the output level, and a 40/4 input pair with its bulk at its source,
   bring it to +-0.7%.

Input pair out of saturation at ff, 105 C, 1.89 V
   The pair had 0.18 V across it, which gave an offset of 10.8 mV and a PTAT
   current 16% high. The amplifier now takes 0.85 of each branch voltage
   from a tap on R2, which leaves an offset of -1.3 mV. The tail then runs
   in triode at ss_cold and 1.71 V, which only lowers the loop gain there.

Low-current state of the core
   With the diodes off, R2 carries all the current and the amplifier sees
   no difference, so without a kick the core sat at ss_cold with iref about
   12 uA and no PTAT current. A kick released by an NMOS that senses Vbe can
   let go inside that state, so the kick is released only by a copy of the
   PTAT current.

Amplifier into an NMOS driver, tried and dropped
   Driving the mirror gates from an NMOS with a PMOS diode cut the offset
   below 0.02 mV, but gmin and source stepping both failed and the
   transient operating point returned half-started states. With only a
   trickle start-up it settled in 21.8 us at tt and never started at
   ss_cold. It was reverted.

Start-up fault caught at one corner only
   With the kick transistor removed, the core still starts at tt, ss_hot and
   ff_cold from the amplifier's own power-up imbalance (late, 0.6 to
   3.6 us), and stays off only at ss_cold. The planted fault
   startup_device_missing therefore fails bias_startup at ss_cold alone.

Control logic
-------------

The SystemVerilog front end lost the latch clear
   read_slang turned the latch with asynchronous clear into a plain latch
   with gates on D and GATE, which races when rst_n is released while upd
   is low. Yosys's own read_verilog -sv infers a latch with clear, which
   maps onto sg13g2_dlhrq_1, and the flow uses the same front end.

Power grid on a small core
   At 15% utilisation the core was 22 um wide, too small for the platform's
   power ring (PDN-0185). The die is 100 um square with a 60 um core.

Zero setup slack from time borrowing
   With the code launched on upd's opening edge, the latch borrows time and
   OpenSTA reports exactly zero slack. Code and reset are now constrained as
   launched on upd's closing edge, so they settle before the latch opens.

Thin removal slack
   The release of rst_n against upd's close had 79 ps of slack at the slow
   corner with a hold margin of 0.05 ns. With a margin of 0.15 ns the flow
   adds two delay cells, for 0.162 ns of hold slack.

Parasitics scaled before extraction
   adjust_rc scales only parasitics that exist, so it must follow
   extract_parasitics in the report script.

Unknown test in Icarus
   In Icarus 13, $isunknown on a concatenation returns 1 even when every bit
   is known, so the reset test compares each bit with === instead.

Measurement
-----------

Summary line and exit code
   tcltest's own runner prints lines after its summary and does not set a
   failing exit code, so tests/all.tcl sources the files itself, prints the
   summary once at the end and exits 1 on any failure.

Weak test cases
   A 4 ps ramp over 20 to 400 GHz wraps only once, so the wrapped case now
   spans 20 to 1000 GHz and asserts at least three wraps. A synthetic
   sparam set whose largest delay was in code 3 let a range taken from
   code 3 alone pass, so a second set puts it in code 2.

Layout
------

One gmrc_cell is drawn by ``layout/gmrc_cell.py`` from the kit's KLayout
PCells (``make layout`` writes build/layout/gmrc_cell.gds, and ``make
layout-plot`` renders doc/gmrc_cell_layout.png). Device sizes sit in one
table at the top of the script and follow ip/gmrc_cell.sp. The four npn13G2
(Nx=8, the kit's PCell) form one row, mirrored about the cell's axis, with
the out transistors inside and the thru transistors outside. Each side's
emitters share one Metal2 strap, and a 3 um Metal2 trunk takes it down
between the two transistors to the tail. Both collectors of a side rise on
Metal4 leads of the same length. The thru lead ends on its load resistor,
and a Metal3 line takes the collector node to the hop capacitor (cap_cmim)
and to the coupling capacitor (cap_rfcmim) at the outer edge, whose
top-plate feed faces the collector. The series resistors sit under the
coupling capacitors, starting at the cell's edges. The base resistors lie in
one row under the switches, all in the same orientation, above the two
Metal3 base buses. The tails are two rows of interleaved segments with a
dummy at each end, and the bias devices hang in one row below a set of
Metal3 tracks, one a net. VCC is a TopMetal1 strap across the top, and
ground one across the first bias tracks.

.. image:: gmrc_cell_layout.png

The cell is 182.6 um by 106.6 um (19,461 um2). It is clean in the kit's DRC
deck and matches the schematic in LVS (``signoff run
signoff/gmrc_cell.toml``). Every port and the probed inner nets (ctp, ctn,
vbr, er, gmain, enb, seln, pdt, pdo, ct, co, go, bt, bo) are labelled on
metal in the top cell.

The wiring capacitance below is from ``signoff extract`` (Magic,
capacitance only), summed over every coupling of the net.

========== ========== ========== =============================================
Net        Extracted  To ground  Schematic estimate in ttd_channel
========== ========== ========== =============================================
inp, inn   31.5 fF    16.4 fF    5 fF (e1p) or 10 fF (e2p, e3p)
ctp, ctn   14.0 fF    9.2 fF     none
cxp, cxn   22.6 fF    16.3 fF    none (the cap_rfcmim model holds the plate)
thrup      9.4 fF     6.1 fF     part of the next cell's emitter estimate
outp, outn 4.0 fF     2.2 fF     30 fF on each summing net, for three cells
========== ========== ========== =============================================

Hop on the extracted cell
   With the present schematic (30 ohm base resistors, 20 fF hop capacitor,
   1 pF square coupling capacitor, 4 mA tails in 2 um fingers) the extracted
   cell misses the row at ss_hot. The gmrc bench gives a group-delay
   variation of 0.57 ps at tt, 1.76 ps at ss_hot, 1.37 ps at ss_cold,
   0.17 ps at ff_cold and 0.17 ps at ff_hot, against 1.6 ps. The hop grows
   from 3.35 to 4.82 ps at tt and from 3.97 to 5.29 ps at ss_hot (schematic
   against extracted), and its compression at ss_hot from 0.40 to 1.76 ps.
   The schematic before it (24 ohm base resistors, 14 fF hop capacitor, 7 um
   by 75 um coupling capacitor, 3.6 mA tails in 2 um fingers) met the row on
   its extracted cell with 1.31 ps at ss_hot, and the one before that (1 um
   tail fingers) missed it with 1.68 ps. Loads added to that schematic one
   group at a time (gmrc bench, ss_hot) took its variation from 0.26 ps to
   0.49 ps for 41 fF on each emitter, 0.53 ps for the extracted loads on cxp
   and thrup, 0.30 ps for 17 fF on each thru collector and 0.30 ps for 4 fF
   on each out collector. Together they act far more than their sum, so the
   hop must be tuned on the extracted cell, not the schematic.

Tail in 1 um fingers
   The 90 one-micron fingers of each tail put 44.1 fF on each emitter when
   drawn in one row 134 um long, against 29.9 fF for 30 fingers of 3 um.
   Most of it came from the drain strips and straps between the source
   strips and under the gate bars, which coupled 5 fF to gmain. Two rows of
   six segments a side, with the segments of the lower row swapped, gave
   41.4 fF, and drain straps on Metal3 (41.9 fF) or risers spread further
   apart (41.4 fF) gained nothing. Moving the ground strap from over the
   tail rows onto the bias tracks and narrowing the base buses gave 39.3 fF.
   Tails of 40 fingers of 2 um in four segments a side gave 28.2 fF, and the
   present 45 fingers in five segments a side give 31.5 fF.

Gates of the kit's MOS PCell
   The nmos PCell draws separate poly fingers with no gate contact and no
   source or drain strap, so the script draws a poly bar with contacts above
   the fingers, a Metal1 source bar below them and a Metal2 drain strap
   across. The first bar ended at the outer fingers and broke the poly
   enclosure of the contacts (Cnt.d). It now reaches 0.1 um past them.

Bias ground shorted to ibias
   LVS first found gnd and ibias shorted. A Metal2 riser from a bias device
   to the ground track crossed the Metal2 drop from the keep-alive gate to
   the ibias track. Every connection from the tail row down to the tracks is
   now on Metal4 and every device riser on Metal2, so the two kinds never
   meet.

Coupled emitter buses
   The inp and inn buses ran 0.6 um apart over the 66 um tail row, which
   gave 6.4 fF between the emitters and 33.4 fF on each. Buses 0.5 um wide
   with 2.1 um between them and a tighter tail row bring this to 2.3 fF and
   29.0 fF (with a 1 um trunk).

Wider collector and emitter paths
   Each switch carries up to 5.7 mA at 105 C. Collector leads 2 um wide,
   emitter buses 1 um wide, a 3 um trunk and 12 vias in every collector
   stack took the variation at ss_hot from 1.45 to 1.57 ps (gmrc bench,
   extracted), and most of the rise came from the collector stacks sitting
   0.27 um above the emitter strap on Metal2. The stacks now sit 1 um higher
   on a Metal1 extension of the collector bar, the trunk is 3 um wide and
   the leads and buses stay narrow, which gives 1.48 ps. The current density
   in the 1 um Metal4 leads and the 0.5 um Metal3 emitter buses has not been
   checked against the kit's limits, and it must be before tape-out.

Bent resistors
   A rhigh drawn by its PCell with three bends and l=37u was read by LVS as
   151.5 um long, and an rppd with one bend and l=20u as 41.2 um. The kit
   takes l as the length of one leg (its model uses (b+1) l plus the
   corners), so a bent resistor needs its bends and leg length in the
   schematic too. Every resistor is drawn straight instead, and the two
   37 um rhigh pull-ups set the height of the bias row.

Long resistors as segments
   The 210 um rhigh pull-downs of the select and enable nodes are drawn as
   seven straight 30 um segments in series, which LVS merges. The model adds
   about 160 ohm at each end of a segment, so the twelve extra ends add
   1.9 kohm to 571 kohm (0.3%).

Latch-up ties in the bias row
   With the cascodes, delay and filter capacitors the bias row grew to about
   140 um, and the DRC deck reported n+ active more than 20 um from a p-well
   tie (LU.b) at both ends of the row. A substrate tie now runs along the
   top of the row on ground.

Small capacitor plates
   The cmim PCell insets the TopMetal1 plate of a small capacitor (0.11 um
   at 4 um, 0.24 um at 3 um), so a tab measured from that plate put the via
   stack's Metal5 pad 0.15 um from the bottom plate (M5.b). Tabs are now
   placed from the bottom plate's edge.

Extracted plates of the cap_rfcmim
   A lone cap_rfcmim gives extracted wiring beside the device: 9.1 fF from
   the bottom plate and 4.2 fF from the top plate to ground at 26 um square,
   and 10.2 fF and 6.4 fF at 7 um by 75 um. The device's model already holds
   its bottom plate and the substrate under it, so these loads, which are in
   the figures above, are probably counted twice. The cell keeps the kit's
   device, and the question stays open.

Width and length of the extracted cap_rfcmim
   The earlier cap_rfcmim w=7u l=75u was drawn by the PCell 75 um long
   between its feeds, but the extracted netlist read it as l=7u w=75u. The
   model's plate inductance grows with l and l/w, so the plate and feed
   inductance falls from about 37 pH to about 13 pH. The same swap in the
   schematic shortens the hop by 0.19 ps at tt (3.33 to 3.14 ps) and at
   ss_hot (3.93 to 3.75 ps) in the gmrc bench, so the extracted figures of
   that cell missed that share of the hop. The square capacitor now drawn is
   not affected, but the swap stays open.

Long coupling capacitor
   A 7 um by 75 um coupling capacitor, tried in the schematic for its plate
   inductance, did not fit beside the bias row standing on end, so it lay
   along the outer edge of each side and the cell grew from 17,937 to
   25,034 um2. The square 1 pF capacitor that replaced it sits at the edge
   again. Its series resistor then crossed the base bus riser of its side,
   whose via stack shorted cxp to bt in LVS, so the resistor's via stack now
   sits at the cell's edge.

Models of the extracted devices
   The extracted netlist gives every tail finger (ninety of w=2u l=0.25u)
   and the keep-alive devices sg13_lv_nmos with rfmode=1, as the schematic
   does, and the switches and inverters of the control the quasi-static
   model, also as the schematic does. The mirror diode Md gets rfmode=1 too,
   although its schematic line has none. The cascodes come out as eight
   sg13_hv_nmos fingers of w=4u without rfmode, and the eight dummy fingers
   with every terminal on gnd. The coupling capacitors come out as
   cap_rfcmim (w=l=26u, wfeed=2u) and the hop, bypass, replica, filter and
   delay capacitors as cap_cmim.
