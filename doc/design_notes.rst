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
   variation and input match, so that version was not kept. These figures
   are from the quasi-static MOS models, and the entries below redo the
   work on the RF models.

Common path compressed too much
   After the change to Nx=8 the channel varied by 1.63 ps at ss_hot. Code 0
   compressed by 1.27 ps at vtune 0 and 0.06 ps at vtune 1.2 V (tt), so the
   common path compressed about 0.7 ps more than the line expands at mid
   vtune. Most of it was the summing-node pole (33 to 40 ohm against the
   out collectors of three cells and out_gm's inputs). The summing loads
   went from 40 to 33 ohm, and the worst variation is now about 1.07 ps.

Hop bench on ideal currents
   The hop bench fed its cells from B-source PTAT currents, which ignore the
   resistor corner. It now takes them from two bias_banba blocks. On the
   landed cell the hop moved by less than 0.05 ps (4.07 ps at ss_hot,
   2.55 ps at ff_cold, gmrc bench, schematic). The deck includes
   ip/bias_banba.sp itself: ``signoff sim`` drops that include where
   bias_banba is a listed cell and writes the file into run.sp where it is
   not, so the same deck runs under a configuration that lists gmrc_cell
   alone. The bench also prints hop_delay_var_ps, the spread of the hop's
   group delay over 20 to 40 GHz.

Quasi-static tail and hop capacitor
   With ``rfmode=1`` on the hop capacitor alone the hop read 2.84 ps at tt.
   With it also on the tail and keep-alive devices, whose drains sit on the
   emitters, it fell to 2.34 ps at tt (1.96 ps at ff_cold, 2.83 ps at
   ss_hot) and compressed by 0.21 to 0.47 ps, because the quasi-static
   model had overstated the tail's drain capacitance and the inverted gate's
   capacitance at 30 GHz (gmrc bench, schematic). The hop capacitor is now a
   cap_cmim with its bottom plate on ground, and every MOS on the emitters
   carries ``rfmode=1``. The RF model also lowered the cell's
   differential input resistance at 30 GHz from 13.4 to 12.2 ohm at tt
   and from 10.9 to 10.0 ohm at ff_hot with the out path selected and
   the same tail current (AC deck of one cell on bias_banba, schematic).
   A tail of 20 instead of 22.5 times the diode brought it back, but with
   the long coupling capacitor below the hop then compressed by 0.30 ps at
   ff_cold. Base resistors of 30
   instead of 24 ohm do it at the landed tail current: 13.2 ohm at tt,
   10.7 ohm at ff_hot and 15.8 ohm at ss_hot, against 13.4, 10.9 and
   16.4 ohm before. The tail fingers are now as wide as the diode's (2
   um), because 1 um fingers against the diode's 2 um had lowered the
   tail current by 11% through the narrow-width shift of the threshold.

Coupling capacitor without its bottom plate
   The 2.4 pF cap_cmim had no bottom-plate load. It is now a cap_rfcmim,
   whose model holds the bottom plate, the substrate under it and the plate
   inductance, with the bottom plate toward the series resistor. At 1 pF
   the cap_rfcmim gave 0.5 ps more hop at tt than a plain cap_cmim of the
   same size, mostly from its inductance. A 12 ohm series resistor then
   cost about 3.2 dB at tt, and 4 ohm cut that to 2.4 dB. At 0.5 ohm the
   pole pair is underdamped and the hop compresses by 0.75 ps at ss_hot.
   2 ohm saves another 0.2 dB but needs a 98 um wide rppd, so 4 ohm was
   kept.

Hop spread from correlated corners
   The hop is still 1.46 times longer at ss_hot than at ff_cold, against the
   1.22 that the project row (3.06 to 3.74 ps) allows. At ss_hot the kit
   moves nearly everything the same way: rppd is 10% high, cap_cmim 10%
   high, the HBT's junctions 13 to 17% and its transit time 11% high, and
   the PTAT current falls 10% with the rppd in bias_banba, which raises re.
   Only the gate oxide (4% thinner capacitance at ss), the channel
   resistance of a MOS capacitor at 30 GHz and geometric inductance do not
   follow. A larger passive share therefore helps little, and the tail
   current is a weak lever (20% more current shortens the hop by 2.5%).
   The attempts, all schematic from the gmrc bench at the five corners:

   =====================================  =====  ======  =======  =======  ======  ===========  =========
   Hop capacitance and coupling           tt     ss_hot  ss_cold  ff_cold  ff_hot  compression  loss
   =====================================  =====  ======  =======  =======  ======  ===========  =========
   landed cell, quasi-static, ideal bias  3.24   4.06    3.64     2.60     2.86    0.02..0.41   2.6..3.5
   landed cell on bias_banba              3.24   4.07    3.67     2.55     2.82    -0.02..0.44  2.5..3.5
   RF models, 35 fF hv gate, 2.4 pF       2.34   2.83    2.69     1.96     2.02    0.21..0.47   3.2..4.3
   35 fF cap_cmim, 2.4 pF                 2.92   3.60    3.38     2.28     2.48    -0.09..0.28  2.8..4.0
   no hop capacitor, 1 pF, 12 ohm         2.74   3.33    3.06     2.26     2.46    0.11..0.25   2.8..3.8
   32 fF cap_cmim, 1 pF rfcmim, 4 ohm     3.31   3.95    3.73     2.70     2.91    -0.04..0.29  2.1..3.2
   hv gate 10/0.5 um, 1 pF, 4 ohm         3.10   3.58    3.41     2.62     2.80    0.16..0.46   2.2..3.3
   hv gate 10/1 um, 1 pF, 4 ohm           2.97   3.37    3.26     2.64     2.70    0.35..0.67   2.6..3.6
   18 fF cap_cmim, 0.79 pF 7x75 um        3.33   3.93    3.69     2.79     3.01    0.07..0.26   2.1..3.1
   hv gate 8/0.5 um, 0.79 pF 7x75 um      3.36   3.84    3.65     2.90     3.09    0.15..0.41   2.2..3.2
   14 fF cap_cmim, 7x75 um, 3.6 mA tail   3.29   3.88    3.65     2.77     2.96    0.16..0.32   2.1..3.0
   20 fF cap_cmim, 1 pF, 30 ohm bases     3.35   3.97    3.76     2.72     2.95    -0.01..0.40  2.0..3.1
   =====================================  =====  ======  =======  =======  ======  ===========  =========

   Delays and compression are in ps and the loss in dB. The series
   resistor is 12 ohm unless a row names 4 ohm, and the last four rows
   have 4 ohm too. Neither a smaller nor a larger switch pair changed
   the ratio (1.45 to 1.47 at Nx 5, 6 and 10). Base resistors of 12 and
   6 ohm gave ratios of 1.38 and 1.35 with the long coupling capacitor,
   but compressed by up to 0.51 ps at ff_cold. The long narrow
   cap_rfcmim (7 by 75 um) brings about 35 pH of plate inductance, which
   has no corner and moves against the resistor corner in the hop's L/R,
   and it narrowed the ratio to 1.40. The hop then compressed by 0.22 to
   0.30 ps at ff_cold, where the landed hop was flat, and the channel's
   delay variation at ff_cold rose from 0.99 to 1.55 ps (sparam, landed
   line, schematic). The kept version is therefore the last row, with
   the square 1 pF capacitor and 30 ohm base resistors, which leaves the
   channel at 1.09 ps there. The RF-model hv gate narrows the spread to
   0.94 ps, because its 30 GHz capacitance drops at ss and at 105 C, but
   it compresses more at ff_cold (0.21 against 0.04 ps), and netgen
   drops ``rfmode`` when it compares a drawn MOS, so the extracted cell
   could lose the RF model. The project row hop_delay stays open.

Current law, tried on ideal sources
   PTAT currents hold gm over temperature, but the hop still grows by 0.2
   to 0.25 ps from -40 to 105 C at either process corner. Ideal tail currents
   growing as the square of absolute temperature give 2.85 ps at ff_cold and
   3.80 ps at ss_hot instead of 2.74 and 3.91 ps (gmrc bench with B
   sources, schematic), at 0.2 dB more loss at ss_hot and 26% more cell
   current at 105 C. bias_banba also feeds out_gm, so its law was not
   changed.

Emitter dip on a code change
   On a change from out to thru the out base fell through 1.04 kohm into
   0.94 pF while the thru base rose through 1.5 kohm into the same
   capacitance, so both bases were low together and the emitter fell by
   0.18 V. An npn13G2 then saw 1.642 V at ff_cold and 1.551 V at ff_hot
   (switching transient of cells 1 to 3 with out_gm and bias_banba, 75
   ps logic edges, schematic). Smaller base bypass capacitors with a
   filtered select node gave 1.652 V, because once both bases were up
   the replica lost its lowering load and vbr rose to 1.44 V. An RC
   ladder in the lowering path slowed the rising base as well (1.669 V).
   The lowering of the out base now waits for a 13.6 kohm and 24 fF
   filter on the cascode gate in its path, the thru base lowering waits
   for the filtered select inverter, and the bypass capacitors are 0.15
   pF, so the rising base settles with a 0.23 ns time constant. The
   largest npn13G2 Vce over every code change is now 1.494 V at ff_cold
   (also with 50 ps edges) and 1.453 V at ff_hot.

Enable node over the lv limit
   The select and enable inverters pulled up to vbr, 1.29 V at ff_cold,
   and the logic edge coupled through the inverter's gate-drain
   capacitance and took the power-down switch to 1.349 V. The open
   lowering switches sat at the base level, 1.29 V at ff_cold, and at
   1.43 V once both bases were up during a change. The inverter outputs
   now reach 0.85 of vbr through a 571 kohm divider and carry 13 fF
   each, and an hv NMOS cascode with its gate on vbr holds each lowering
   switch drain under 0.9 V. The largest span of an sg13_lv device in
   the cells is now 1.113 V at ff_cold and 1.077 V at ff_hot, apart from
   the gates that the logic drives to vdd_logic (1.32 V).

Floating lowering node
   In a cell whose select input is tied low (cell 3 of the channel) the
   node between the out lowering cascode and its lv switch had no DC path,
   because both devices were off. The channel's operating point at ss_hot
   then failed with a singular matrix, and the transient operating point
   stopped on a time step too small (sparam, ss_hot, schematic). A 100 kohm rhigh now holds that
   node at ground, and the sparam bench converges at every corner.

Out path left on at slow transistors with fast resistors
   The out lowering cascode takes its gate from the logic through the
   switching-order filter, so at 1.08 V of logic and slow hv NMOS it
   limits the lowering current, and the drop it makes across the 1.5 kohm
   base feed shrinks with fast resistors. At ss, 1.71 V, 105 C with fast
   resistors and capacitors the out base of a thru cell sat only 76 mV
   below its thru base, which sends about 9% of the tail into the out
   collector, and the channel's range fell to 7.83 ps (sparam at the
   crossed corner ss_hot_rc_fast, extracted cell). At ss_hot it was 112 mV
   (about 3%), and the paths mixing had made the steps there look 0.4 ps
   shorter than the hop. Both cascodes are now 32 um wide in four 8 um
   fingers, which keeps the drawn row as it was, and the gap is 107 mV at
   ss_hot_rc_fast and 161 mV at ss_hot (operating points of the sparam
   deck, code 2). The overlap at ss_hot fell from 0.07 to -0.74 ps, which
   is the true step. A gap of 0.2 V at every crossing needs the cascode
   gate driven from a level above the logic supply.

Half steps
----------

The split cell gives states 1 and 3 between the coarse codes. Figures in this
section come from two kinds of run. Probes are the extracted cell of main
before the split, with a split select and each attempt's devices written
into its netlist, in a channel deck of our own (states 0 to 2 at vtune 0, old out_gm). Channel
figures are ``signoff sim signoff/ttd.toml sparam`` on the redrawn,
extracted cell. A landing is the half state's relative delay as a fraction
of its hop at 20, 30 and 40 GHz.

vbr rose in the split state
   With neither base lowered the replica lost the lowering current, vbr
   rose from 1.22 to 1.36 V and cell 1's emitter from 0.36 to 0.53 V at tt
   (probe). The holding load (XRh, XMhc, XMhs) copies the lowering path and
   is switched on by split. vbr now stays within 10 mV of the full states
   (1.135 against 1.145 V at ss_hot), and the emitter moves only by the
   smaller Vbe of two half-current transistors (23 mV at tt, 50 mV at
   ss_hot).

Half state short of the middle of its hop
   With the holding load alone the half state landed at 0.47, 0.46 and 0.32
   at tt, 0.41, 0.30 and 0.08 at ss_hot and 0.49, 0.54 and 0.51 at ff_cold,
   and it compressed by 1.5 ps at ss_hot (probe). Probe currents at cell
   1's collectors split the error in two parts at ss_hot. The line's
   current into the split cell leads that into a full cell by 0.83, 1.36
   and 1.53 ps (0.45, 0.87 and 0.83 ps in state 2), because the split cell
   terminates the line with 12.1+6.0j ohm against 15.2+9.5j ohm
   (differential, 30 GHz). And the thru share of the split pair lags by 0.9
   to 1.0 ps above 30 GHz while the thru path loses 1.4 dB against the out
   path from 20 to 40 GHz (0.6 dB at tt). These attempts were made:

   ========================================  ===============================  ===============================
   Attempt (probe)                           ss_hot landing                   tt, ff_cold landing
   ========================================  ===============================  ===============================
   out pair neutralised, 10 fF crossed       0.33, 0.23, 0.08                 tt 0.40, 0.34, 0.24
   both pairs neutralised                    0.35, 0.25, 0.10                 tt 0.41, 0.36, 0.26
   out collector to out base, 5 fF           0.43, 0.28, 0.03                 tt 0.51, 0.47, 0.26
   base resistors 40 ohm in the split cell   0.47, 0.33, 0.09                 tt 0.55, 0.53, 0.34
   out base resistors 60 ohm                 0.58, 0.43, 0.16                 ff_cold 0.67, 0.81, 0.72
   trim, 73 kohm from bo                     0.45, 0.34, 0.12                 ff_cold 0.63, 0.67, 0.64
   trim, PTAT mirror, 29 uA at tt            0.51, 0.41, 0.19                 ff_cold 0.69, 0.73, 0.70
   ========================================  ===============================  ===============================

   The crossed capacitors load the summing node and shift every state, and
   same-side ones compress every state (every state varied by 1.3 to 4.2 ps
   at 20 fF). Larger base resistors raise the landing but not its fall
   toward 40 GHz. A trim from a resistor moves the landing three times
   further at ff_cold than at ss_hot, because VT is smaller and bo higher
   there. The design keeps a PTAT trim (XMtr, a 1/90 copy of the tail under
   an hv cascode, switched at its source, 45 uA at tt). At 29 uA it moved
   the landing by 0.11 at ss_hot and 0.19 at ff_cold, against 0.04 and 0.13
   for the 73 kohm resistor. On the redrawn, extracted cell the half states
   land at 0.35 to 0.36 at ss_hot, 0.53 to 0.55 at ss_cold, 0.61 to 0.65 at
   tt, 0.66 to 0.70 at ff_hot and 0.80 to 0.83 at ff_cold (vtune 0, 30 GHz,
   sign-off run). The overlap is met at every corner (0.70 ps at ss_hot),
   but a half state at ss_hot still varies by 2.33 ps over the band,
   against 1.30 ps for the full states before, so delay_variation stays
   pending. The line current's lead into a split cell and the thru share's
   lag are the parts left to mend.

Emitter dip on the out-to-thru change
   With the out cascode's gate moved from the delayed logic node to vbr,
   the lv switch below it turned on from a 0.4 ns filter and began to lower
   the out base 0.67 ns after the edge, while the thru base had risen only
   halfway. Cell 1's emitter dipped to 0.26 V and its out transistor saw
   1.62 V Vce on the change from state 0 to 4 at ff_cold (stress bench,
   schematic cell). The filter is now 27 kohm with 37 fF, about 1.2 ns,
   so the thru base is up first.

Trim mirror across bo in an off cell
   The trim mirror's drain sat on bo through 20 kohm, and in a cell that
   was off it carried the whole of bo (1.22 V at tt, 1.34 V in a code
   change, stress bench). An hv cascode on vbr now sits above it. The
   cascode cut the trim at ss_hot, where its 1 um device ran short of
   Vds, and the half state fell from 0.36 to 0.31 of a hop there. It is
   2 um wide under a 5 kohm resistor, and the mirror is 1 um wide (45 uA
   at tt), which lands the half states at 0.35 at ss_hot and 0.80 to 0.83
   at ff_cold.

Floating trim source
   With the mirror's source switch off, ts and tm had no DC path but
   leakage, and one operating point at ss_hot stopped with 'timestep too
   small' on cell 1. A 20 kohm rhigh now holds ts. It lets a few uA
   through the mirror in every state that is not split, which lowers the
   out base by a few mV where the out transistor is either fully on or
   off.

Line lifted by a code change under signal
   At -6 dBm available and vtune 1.2 V the first line varactor reaches
   about 1.31 V in steady state 4 and 1.374 to 1.380 V over code changes
   at tt, ss_hot, ss_cold and ff_cold (stress bench, extracted cell). A
   cell that leaves thru or split keeps both bases up for 1 to 2 ns while
   seln rises through its 100 kohm pull-up, so vbr climbs to 1.35 to
   1.43 V, the emitter rises about 160 mV and the 2 pF coupling lifts the
   line by about 65 mV, 3 ns after a change into state 0. The line then
   settles with a time constant near 50 ns (settle_ns 26 to 88 ns). The
   out_gm slice-3 switch gate also reaches 1.339 V on the change from state
   0 to 4 at ff_cold, because it sits at the 1.32 V logic level with no
   headroom.

   At ff_cold the logic supply is 1.32 V, the limit itself, so every lv
   gate that a logic output drives sits exactly at the limit, and edges or
   coupling lift it 0.8 to 19 mV over: the out_gm switch gates gm1f to
   gm4f, and in gmrc_cell sf, pf, ef and go (up to 1.328 V). No filter can
   take a gate under the level it settles at, so the row can pass at
   ff_cold only once no lv gate sits at the logic level. Attempts, each
   with the stress bench (code changes at -6 dBm, vtune 1.2 V):

   1. A slower out_gm gate filter, 27 kohm and 37 fF: the out_gm gates
      fall from 1.339 to 1.329 V at ff_cold, still over, and the line
      stays at 1.376 V (tt and ff_cold, extracted cell).
   2. Level-shifted out_gm gates: a level at 0.6 of VCC (20 and 30 kohm
      with 0.6 pF) feeds two thick-oxide inverters a slice, which drive
      the lv switch gates to 1.16 V at tt and 1.23 V at ff_cold. The line
      stays at 1.376 V and gmrc_cell's pf reaches 1.326 V at ff_cold.
      sparam at tt, ff_cold and ss_cold moves by at most 0.02 ps and the
      gain spread falls by up to 0.13 dB; powerup at tt passes in all
      three supply orders (extracted cell).
   3. A changeover hold in gmrc_cell with attempt 2 (schematic cell): a
      series pair of switches from hp to ground with gates on pdt and pdo
      lets the holding load carry vbr whenever neither lowering switch
      conducts, seln rises through 33 kohm with its capacitor removed and
      an interlock on go, and the switches that logic drives become thick
      oxide. The line varactor then reads 1.311 V at tt, 1.317 V at
      ff_cold and 1.323 V at ss_hot, settle_ns falls to 3.6 to 64 ns and
      Vce stays at 1.59 V or less. A variant with a wider thru switch read
      1.320 V at ss_hot and 1.321 V at ff_cold. The margin is about 3 mV
      either way, and stronger or faster switching made ss_hot worse (1.322
      to 1.336 V). sparam at tt on the schematic is unchanged to 0.003 ps.

   None of the three is in the design: the row misses with each of them,
   and the third needs a redrawn cell. Row lv_signal stands in
   signoff/pending at 1.380 V with these attempts. The line follows about
   90% of any emitter move faster than about 3.4 ns (2 x 2 pF coupling
   against about 0.4 pF of line, 2.5 kohm into the 2 pF on vtf), so a feed
   that takes a 150 mV emitter move under 10 mV would need under about
   50 ohm, and the line side was not tried.

Out_gm levels for five states
   Three slices of 1, 0.54 and 0.83 left the half states 2.3 to 3.0 dB
   below state 0. out_gm now has four thermometer slices of 0.36, 0.18,
   0.56 and 0.27 of slice 0, each scaling current and degeneration
   together. On the extracted cell the gain spread is 1.52 to 2.12 dB over
   the five corners (ff_cold worst). States 3 and 4 sit about 1 dB above
   state 0 at tt and ff_cold and up to 1 dB below it at ss_hot, so the
   levels are centred between the two ends.

Control levels on the logic supply
   The out-base cascode took its gate from the logic output, which sagged
   to 0.957 V under the out_gm dividers at ss_hot. The cascode gate is now
   vbr, as on the thru side, so both lowering depths come from the cell's
   own replica and the logic only switches the lv devices below. Every
   logic output reaches gates only, behind a series rhigh of 5 to
   13.6 kohm with a 13 fF capacitor, which takes the standard cell's edge
   overshoot off the lv gates. tests/logic_outputs.test reads the channel
   netlist and fails on any resistive path from a logic output to a rail.

LC line
-------

The entries up to "Follower drain over the lv limit" were met on the
quasi-static MOS model with the varactor channel on the line. The line was
then redesigned on the kit's RF MOS model, as the later entries describe.

Input match at least capacitance
   With the varactor's own capacitance ratio of about 3.9, Z0 moved from
   about 40 to 76 ohm over vtune and S11 reached -6.9 dB at vtune 0
   (sparam, tt). Inverted lv gates on a fixed bias were added to each node,
   which cut the ratio, and the inductors were raised to keep Z0 near
   50 ohm at the geometric mean. Being oxide like the varactors, the fixed
   part kept the ratio across process, where fixed cap_cmim had spread the
   fine range by -11 to +11% (lcline bench). RM went from 40 to 47 ohm,
   because with the Nx=8 cell the line end needed more resistance at least
   capacitance.

Fine range, overlap and input match traded at the corners
   The hop moves from about 2.6 ps (ff_cold) to 3.9 ps (ss_hot), so the
   overlap is tightest at ss_hot and the total range at ff_cold, and both
   need the fine range to grow. A larger fine range means more inductance
   or capacitance and a longer section at ff_cold (limit 4 ps), and less
   fixed capacitance means a worse match at vtune 0. The quasi-static point
   was 141 pH with 8 fF of fixed gate a node: 3.92 ps a section at ff_cold,
   overlap 0.59 ps at ss_hot, range 10.57 ps at ff_cold and S11 -10.4 dB
   at worst (sparam and lcline benches, four corners).

Varactor bias could not track the threshold
   The line sat at the emitter level of cell 1, so nothing could move the
   varactor bias with the NMOS threshold. The line was AC coupled to RM
   and biased one NMOS threshold below a flat voltage, made from the flat
   reference current of the bias block by an lv NMOS follower whose body
   bias equals the varactors'.

Mid-setting drift from the steep C-V step
   One lv varactor swings its whole capacitance within about 0.3 V, and at
   vtune 0.6 V the line sat in the middle of that step. The mid-setting
   delay then moved by 2.3 ps at tt from -40 to 105 C (drift bench), most of
   it from the line, because the follower (2 um wide at 24 uA) ran near its
   zero-TC current and did not follow the threshold. Each node's varactor
   was split over four gate taps, which spread the step over about 0.5 to
   0.9 V, and the follower went to 128 um at about 10 uA, in weak
   inversion, so the bias rose a little faster than the threshold fell. The
   line's mid-setting delay then dropped slightly with temperature and
   cancelled most of the hop and common-path drift. The drift was 0.53 to
   0.85 ps.

Follower drain over the lv limit
   At 10 uA the wide follower dropped only 0.26 V across its 26 kohm drain
   resistor, so its drain sat near 1.6 V and the stress row read 1.64 V at
   ff_cold (full sign-off run). The drain now hangs on the 1.0 V divider
   and the drain resistor is gone.

Fine range lost on the RF model
   With ``rfmode=1`` on the varactors and fixed gates and nothing else
   changed, the fine range fell to 2.65 ps at ss_hot (3.91 ps at tt,
   4.95 ps at ff_cold) and the magnitude of S21 moved by about 3.4 dB over
   vtune (lcline, schematic). The 0.5 um channel on the line does not follow 30 GHz, most
   of all at ss_hot, and its channel resistance sets a Q of about 1.6 at
   full capacitance. The line was resized on the RF model as below.

Varactor orientation and length
   We measured single varactors of four 1 um fingers at 30 GHz and ss_hot,
   with the RF model, from vtune 0 to 1.2 V:

   =================  ======  =============  ===========  ===============
   Orientation        Length  C (fF)         Ratio        Q at most C
   =================  ======  =============  ===========  ===============
   channel on line    0.2 um  6.0 to 13.3    2.2          3.7
   channel on line    0.3 um  6.2 to 18.7    3.0          2.8
   channel on line    0.5 um  6.2 to 24.1    3.9          1.6
   gate on line       0.2 um  5.1 to 12.5    2.4          6.2
   gate on line       0.3 um  5.3 to 18.4    3.5          3.7
   =================  ======  =============  ===========  ===============

   With the gate on the line, the source and drain junctions sit on the
   AC-grounded bias side, so the ratio and the Q are both better. The gate
   is therefore on the line and the channels on four bias taps. The line's
   DC level is vtune itself (fed through 5 kohm at the input), so vtune 0
   still gives the least capacitance, and no inverted copy of vtune is
   needed. Each node has two instances of two 0.44 um fingers, 0.25 um
   long, on every tap (see the roll-off entry for the length).

Resizing attempts on the RF model
   Every attempt below was run on the lcline bench (schematic) with the
   line between the input coupling and RM with cell 1. The fine range is at
   ss_hot, the section delay is the worst over the corners run (ff_cold in
   every case) and S11 is the worst seen. Attempts a to o had no equalizer.
   Widths are per instance, with two instances on each of four taps.

   ===  =========================================================  ========  =======  ========
   #    Change                                                     Range     Section  S11
   ===  =========================================================  ========  =======  ========
   a    l 0.3 um, 2 um, 141 pH, 3 um cap_cmim                      6.12 ps   5.38 ps  -7.3 dB
   b    1.5 um, 2 um cap_cmim, 125 pH                              5.66 ps   4.78 ps  -8.8 dB
   c    1.0 um, 1.2 um cap_cmim, 125 pH                            4.55 ps   4.13 ps  -10.4 dB
   d    l 0.25 um, 1.2 um                                          4.37 ps   4.06 ps  -10.5 dB
   e    l 0.35 um, 0.9 um                                          4.52 ps   4.20 ps  -10.2 dB
   f    l 0.2 um, 1.5 um                                           3.85 ps   3.95 ps  -10.7 dB
   g    l 0.28 um, 1.1 um, taps 0.1 V lower                        4.81 ps   4.18 ps  -10.1 dB
   h    g at 1.0 um and 114 pH                                     4.26 ps   3.88 ps  -9.3 dB
   i    end nodes at half size, 125 pH                             3.12 ps   3.34 ps  -11.7 dB
   j    end nodes at 0.75 and 1.25 of a full node                  3.92 ps   3.74 ps  -10.0 dB
   k    l 0.3 um, 0.8 um, 121 pH                                   4.22 ps   3.85 ps  -10.1 dB
   l    0.7 um, 135 pH                                             4.22 ps   3.90 ps  -10.3 dB
   m    k at 124 pH with the equalizer                             4.07 ps   3.84 ps  -10.4 dB
   n    m without any wire load                                    4.22 ps   3.71 ps  -11.2 dB
   o    0.68 um, 130 pH, equalizer                                 3.97 ps   3.83 ps  -11.5 dB
   p    o with 2 pF coupling at both ends, 126 pH                  3.78 ps   3.84 ps  -11.2 dB
   q    p with a follower on every tap                             3.72 ps   3.84 ps  -11.1 dB
   r    q at l 0.25 um, 0.88 um, 128 pH                            3.75 ps   3.87 ps  -11.5 dB
   s    r at 126 pH, 2 um equalizer (kept)                         3.72 ps   3.82 ps  -11.2 dB
   t    s at l 0.22 um, 1.0 um                                     3.44 ps   3.76 ps  -11.5 dB
   ===  =========================================================  ========  =======  ========

   The ratio of fine range at ss_hot to the worst section delay stays near
   1.1 for any length from 0.25 to 0.35 um, and the targets (4.2 ps against
   3.85 ps) need 1.09 with no margin. Full-size end nodes give the most
   range for a given section delay (i and j), at the cost of match at most
   capacitance. The fine range at ss_hot is lowest because the channel
   follows 30 GHz least there: the node capacitance at vtune 1.2 V is
   54 fF at ss_hot against 61 fF at ff_cold. The estimated wire loads cost
   about 0.15 ps of range and 0.13 ps of section delay (m against n). The
   kept line misses the 4.2 ps fine range at ss_hot (3.72 ps) and the
   3.9 ps floor there, and meets the floor at every other corner.

   The kept line reads as follows (lcline, schematic). Node C and Q are
   the shunt admittance of the middle node at 30 GHz (varactors, cap_cmim
   and wire load), at vtune 0 and 1.2 V.

   =======  ========  =======  ===============  ==========  ===========  ========
   Corner   Range     Section  Node C (fF)      Node Q      Gain spread  S11
   =======  ========  =======  ===============  ==========  ===========  ========
   tt       4.15 ps   3.76 ps  22.2 to 56.3     8.5, 6.2    0.59 dB      -12.4 dB
   ss_hot   3.72 ps   3.72 ps  21.9 to 53.5     8.5, 5.7    0.89 dB      -11.9 dB
   ss_cold  4.09 ps   3.82 ps  22.3 to 55.9     9.0, 6.8    1.03 dB      -11.2 dB
   ff_cold  4.45 ps   3.82 ps  22.5 to 59.0     8.4, 6.4    0.53 dB      -12.4 dB
   ff_hot   4.10 ps   3.68 ps  22.0 to 56.4     8.1, 5.5    0.48 dB      -13.1 dB
   =======  ========  =======  ===============  ==========  ===========  ========

Input match at most capacitance
   With full end nodes and 114 to 122 pH, S11 was worst at vtune 1.2 V and
   20 GHz (-9.3 to -10.4 dB, lcline, ss_cold), where the line's Z0 falls to
   about 42 ohm behind the series reactance of the coupling capacitors. The
   inductors went up to 126 pH with less varactor width, which gives
   -11.1 dB at ss_cold and better elsewhere.

Equalizer
   Without an equalizer the line with RM and cell 1 lost 0.3 dB at vtune 0
   and 1.8 dB at 1.2 V (lcline, ss_hot). A triode lv NMOS across the line
   input, with its channel at the line's DC level (vtune) and its gate at a
   fixed voltage, is strongest at vtune 0 and needs no inverted vtune. Its
   turn-off has to sit where the varactors turn on:

   - gate on the 1.0 V divider: off by 0.4 V, sweep spread 1.46 dB (ss_hot)
   - gate at 0.69 of VCC: 1.05 dB at ss_hot but 1.24 dB at ff_cold, where
     the gate is highest and the threshold lowest
   - two weak-inversion diodes above the top tap: gate only 0.83 V
   - three weak-inversion diodes: 1.36 to 1.45 V at ss_cold, over the lv
     limit at vtune 0
   - 80 ohm in series with a wider shunt: no flatter
   - two 2/1 um diodes at about 12 uA above a copy of the top tap (kept):
     1.15 to 1.21 V

   A triode shunt falls linearly with vtune while the line loss steps up
   between 0.4 and 0.8 V, so a dip remains at vtune 0.4 V. With the
   0.25 um varactors the line alone moves by 1.26 to 1.41 dB over the
   seven vtune steps. A 2.5 um shunt left 0.49 to 1.24 dB, and the kept
   2 um shunt leaves 0.59 dB at tt, 0.89 dB at ss_hot, 1.03 dB at ss_cold,
   0.53 dB at ff_cold and 0.48 dB at ff_hot, while vtune 0 and 1.2 V differ
   by 0.01 to 0.53 dB (lcline). At ss_cold the shunt is off by 0.4 V and
   the varactors turn on only above 0.6 V. The shunt costs about 0.07 ps
   of fine range.

Taps held by the equalizer bias
   When the diode stack of the equalizer returned its 12 uA into the top
   tap, that current set the tap and the follower was off (tap 0.21 V with
   the gate at only 0.225 V). The stack now sits on its own follower.

Mid-setting drift with the gate on the line
   With the four taps divided from one follower, each tap took only part of
   the follower's temperature slope, and the drift bench read 1.25 ps at
   ss_hot (0.85 ps at tt) against 1.0 ps, with the delay rising 1.0 ps from
   -40 to 105 C. Every tap now has its own weak-inversion follower from a
   string on iref, which gives 0.84 ps at ss_hot and 0.42 ps at tt
   (0.83 and 0.44 ps with the 0.25 um varactors). Wider steps between the
   tap gates gave a gentler C-V slope at mid-setting, more fine range and a
   flatter gain, until the lowest followers switched off and stopped
   tracking. The steps were tried with 0.3 um varactors (lcline and drift,
   ss_hot, schematic):

   ==============================================  ========  =======  ======
   Tap bias                                        Range     Section  Drift
   ==============================================  ========  =======  ======
   one follower, taps at 1, 0.7, 0.4, 0.1 of it    3.78 ps   3.84 ps  1.25 ps
   four 64 um followers, gates 0.45 to 0.27 V      3.64 ps   3.83 ps  1.01 ps
   four 128 um followers, gates 0.40 to 0.22 V     3.65 ps   3.83 ps  0.87 ps
   gates 0.40 to 0.16 V                            3.69 ps   3.84 ps  0.82 ps
   gates 0.40 to 0.10 V (kept)                     3.72 ps   3.84 ps  0.84 ps
   gates 0.40 to 0.04 V                            3.75 ps   3.84 ps  0.89 ps
   gates 0.40 to 0.01 V                            3.76 ps   3.85 ps  0.92 ps
   ==============================================  ========  =======  ======

Coupling capacitors and delay slope
   At 1 pF (output) and 1.45 pF (input) the high-pass of the coupling
   capacitors made the line's delay fall by 0.57 ps from 20 to 40 GHz at
   vtune 0 (lcline, tt), and the channel's delay variation reached 2.18 ps
   (sparam, tt). At 2 pF at both ends it is 0.16 ps, and the channel reads
   1.66 ps. At 3 pF the bottom plates (19 fF each) took the section delay
   at ss_cold to 4.01 ps. The 2 pF capacitors carry 13.1 fF of bottom plate
   on their pin and RM sides, which is why they stop short of 1 pF.

Capacitance roll-off toward 40 GHz
   The RF model's channel does not follow fully at 40 GHz, most of all in
   moderate inversion. At vtune 0.6 to 0.8 V the line's delay falls by 0.5
   to 0.8 ps from 30 to 40 GHz, and at 1.2 V it peaks at 30 GHz (lcline,
   tt). With 0.3 um varactors the channel's worst delay variation, 1.66 ps
   at tt and 1.96 ps at ff_hot (code 0, vtune 0.75 V, sparam), sat there.
   At 0.25 um, resized to the same section delay, the fine range at ss_hot
   is about the same (3.72 ps) and the channel reads 1.23 ps at tt and
   1.51 ps at worst (ff_hot), with the gain spread at ss_hot down from 3.18
   to 2.94 dB. At 0.22 um the fine range falls to 3.44 ps at ss_hot.

Delay peak at the top of vtune
   With the retuned Gm-RC cell the channel's worst delay variation sits at
   vtune 1.2 V in every code (1.71 ps at tt for code 2, sparam, extracted
   cell). The line alone reads 0.14 ps at vtune 0 and 0.96 ps at 1.2 V
   (lcline, tt), where its delay rises from 10.5 ps at 20 GHz to 11.4 ps at
   32 GHz and falls to 10.8 ps at 40 GHz. Halving the varactors of the two
   end nodes took that to 0.52 ps but the line's range from 4.12 to 2.83 ps
   (lcline, tt), far below the fine range the overlap needs, so it was not
   kept.

Channel with the resized line
   With the present Gm-RC cell, the channel reads a fine range of 3.70 ps
   at ss_hot and 4.05 to 4.41 ps elsewhere, a delay variation of at most
   1.51 ps (ff_hot), S11 of at most -11.40 dB (ss_cold), a gain spread of
   at most 2.94 dB (ss_hot) and a mid-setting drift of 0.44 ps at tt and
   0.83 ps at ss_hot (sparam at five corners, drift at tt and ss_hot,
   schematic). The range misses 10 ps at ff_cold (9.30 ps) and ff_hot, and
   the overlap misses at ss_hot (-0.56 ps) and ss_cold (0.30 ps), because
   the hop on the RF model spans about 2.45 to 4.1 ps over the corners.
   The triode equalizer leaves the input P1dB at 1.46 dBm at ss_cold and
   4.55 dBm at tt (p1db), since it is off at vtune 1.2 V where the bench
   drives the channel.

Line re-centred for flatness, tried and not kept
   With the overlap carried by the half steps, the line was re-centred on
   flatness. The rest of the channel (cell 1's input through out_gm) bends
   the delay from 20 to 40 GHz by -0.45 to -0.86 ps in the full states and
   -1.63 ps in the half states at ss_hot, by -0.13 to -0.27 ps and -0.7 to
   -0.9 ps at ss_cold, by +0.26 to +0.87 ps at tt and by +1.2 to +1.35 ps at
   ff_cold and ff_hot (sparam deck with the line's own group delay taken
   out, extracted cell). One line serves every corner, so it cannot cancel
   a fall at ss_hot and a rise at ff_cold together: even a perfect line
   leaves 1.50 ps, set by state 1 at ss_hot against state 4 at ff_cold, and
   1.14 ps once the half states at ss_hot are flat. The varactors add about
   0.6 ps of fall at 40 GHz whatever the line's shape, because their
   capacitance falls 12% from 20 to 40 GHz at vtune 0.75 V and ss_hot
   (46.2 to 40.5 fF, Q 5.3 to 3.1).

   The half-state compression sits inside the split cell, not in the line's
   termination: the current through RM into cell 1 has the same delay in
   states 0, 1 and 2 to within 0.1 ps. In a split cell at ss_hot the thru
   share follows the full thru path (2.8, 3.1 and 2.7 ps at 20, 30 and
   40 GHz), while the out share leads (2.26, 0.20 and 0.00 ps against 3.46,
   3.46 and 3.12 ps for a full out path) and sits 5.5 to 7 dB below the
   thru share. The earlier probe of "Half state short of the middle of its
   hop" read a lead of up to 1.53 ps for the current into a split cell,
   before the PTAT trim. The two probes were not run side by side, so the
   difference is not explained.

   Attempts, as worst delay variation at ss_hot, tt and ff_cold, predicted
   by adding the line's own group delay to the measured rest of the
   channel (within 0.07 ps of the bench for the baseline and the last
   line): the baseline reads 2.28, 1.56 and 1.61 ps.

   1. Four sections, half end nodes, no node capacitors, RM 47 ohm: 2.50,
      1.01 and 1.16 ps, with the fine range at ss_hot down to 3.57 ps.
   2. The same with RM of 62, 80 and 100 ohm: 2.15 to 1.83 ps at ss_hot,
      but the fine range falls to 3.43 to 3.16 ps and S11 to -7.8 dB,
      because a higher RM raises the delay at low vtune.
   3. The present line with RM of 55, 62 and 70 ohm: 2.02 to 1.81 ps at
      ss_hot, but up to 2.43 ps at tt, 2.56 ps at ff_cold and S11 -8.4 dB.
   4. An RM that follows vtune from 47 to 100 ohm (ideal): about 1.8 ps at
      worst (ff_cold), and the range is lost at low vtune.
   5. Three sections with 144 pH inductors, inner nodes of five 0.43 um
      varactor fingers a tap, end nodes at 0.6 of an inner node, no node
      capacitors, RM 47, 55, 60 and 65 ohm: 2.58 to 2.00 ps at ss_hot,
      1.08 to 1.70 ps at tt and 1.21 to 1.88 ps at ff_cold.
   6. End nodes with fixed MIM capacitors or 0.21 um fingers: range lost
      (fine range 3.09 ps) or more roll-off.

   Attempt 5 with RM 55 ohm was run through the sparam bench at the five
   corners (extracted cell): the delay variation goes from 1.49 to 1.39 ps
   at tt and from 1.67 to 1.46 ps at ss_cold, stays at 1.54 ps at ff_cold
   and 1.23 ps at ff_hot, and reads 2.26 ps at ss_hot (state 4 at 1.2 V
   from 1.68 to 1.28 ps, the half states still about 2.2 ps). The range
   holds (10.20 ps at ff_cold), S11 improves to -12.7 dB or better, but
   the narrow-band figure grows to 1.04 ps at ff_cold and S21 falls by
   about 0.6 dB. At ss_hot the bench stopped on an operating point (state
   1, vtune 0.3 V), the same gmin-stepping stall as the mismatch seeds,
   and its figures there come from a hand run of the deck that skipped that
   sweep. The line was not kept: the row still misses at ss_hot, and the
   channel must first reach every operating point there.

Channel
-------

Crossed corners
   The locked corners put each process extreme at its own worst supply and
   temperature. ``make crossed`` runs the block benches and the channel's
   sparam and power benches at nine crossings inside the specification's
   ranges (corners/crossed.toml, never run by CI): ss at -40 C and 1.89 V,
   ff at 105 C and at -40 C with 1.71 V, ss with fast resistors and
   capacitors at 105 C and -40 C, ff with slow ones at 105 C and -40 C, sf
   at -40 C and 1.71 V, and fs at 105 C and 1.89 V. Every run below is on
   the present circuits with the extracted cell (``make crossed``, after
   the out_gm steps were raised and the benches took a KLU pivot threshold
   of 0.005).

   ================  ===================================================
   Crossing          What failed there
   ================  ===================================================
   ss_hot_rc_fast    The out path of thru cells stayed partly on and the
                     range fell to 7.83 ps on the cell before its out
                     cascodes were widened (Gm-RC entry above). It now
                     reads 9.79 ps, with an overlap of 0.44 ps. The range
                     still misses: 3.7% of a thru cell's tail still
                     reaches its out collector.
   ff_hot_rc_slow    The bias loop probe reads +17 dB at 0 deg at 10 Hz,
                     so the stability bench gives no margin. The
                     amplifier pair has 0.19 V across it (tail 1.28 V,
                     output 1.09 V) against 0.42 V at ff_hot_lv. The bias
                     still starts and settles there in 0.91 us
                     (startup). Overlap 0.45 ps, delay variation 1.73 ps.
   ff_cold_rc_slow   Delay variation 1.97 ps, the worst seen, and gain
                     spread 2.66 dB (met).
   fs_hot            Overlap -0.01 ps.
   ss_cold_hv        Overlap -0.12 ps and delay variation 1.78 ps.
   ss_cold_rc_fast   Overlap 0.21 ps and delay variation 1.61 ps.
   sf_cold           Delay variation 1.73 ps.
   ff_cold_lv        Delay variation 1.70 ps.
   ================  ===================================================

   Overlap, delay variation and hop delay are rows that already miss at
   the locked corners and stand in signoff/pending, and the crossings move
   them by the amounts above. The range at ss_hot_rc_fast and the bias
   loop at ff_hot_rc_slow are not mended. Everything else held: the
   section delay is at most 3.89 ps, S11 at most -11.37 dB, the gain
   spread at most 2.66 dB, the bias settles within 0.91 us, and where the
   loop was measured its phase margin is at least 67 deg and its gain
   margin at least 16.5 dB. The power reads 75 to 89 mW at 105 C with the
   fast transistors or the fast passives, where the PTAT bias is highest;
   the specification's power limit holds at tt, 1.8 V and 27 C only.

Operating points of mismatch seeds at ss_hot
   In the whole channel run 5 of the 12 mismatch seeds at ss_hot stopped on
   an operating point of the sparam deck, either the first one (code 0) or
   the one before an AC sweep at code 0 and vtune 0.75 V. Each time Newton
   met a singular matrix, gmin and source stepping failed, and the
   transient operating point stopped on an HBT whose self-heating model
   met zero current. A gmin of 0.1 nS in the deck let seeds 2 and 10 run,
   but in the next CI run seeds 4 and 12 stopped in their place (seeds 3,
   4, 7, 9 and 12). A DC iteration limit of 1000 with 50 gmin or source
   steps did not help seed 7 (copies of its deck run by hand). The seeds
   that stop still stop, and row gain_spread_mismatch stays pending.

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
   S21 at 30 GHz is -16.5 to -21.5 dB over the settings and corners with
   the extracted cell (sparam), because each hop loses 1.6 to 3.0 dB into
   its collector load and the summing loads are low to keep the
   summing-node pole small. No row limits the gain, and the low gain is the
   reason the input P1dB lies well above its limit.

Gain steps between ss_hot and ff_cold
   Row gain_spread_mismatch read 3.09 dB at ss_hot in seed 5 (2.26 dB
   without mismatch). At 30 GHz each code step changed the gain by -0.7 dB
   at ss_hot, about 0 at ss_cold, +0.2 dB at tt, +0.33 dB at ff_hot and
   +0.5 dB at ff_cold (sparam, extracted cell): the hop loses about 1.2 dB
   more at ss_hot than at ff_cold, and these two corners lie on the same
   diagonal, so no temperature slope of the out_gm steps serves both. The
   spread at fixed code over vtune is 0.7 to 0.9 dB. The mismatch runs are
   at tt and ss_hot only, and ff_cold had 1.3 dB of room, so the out_gm
   steps were raised to centre the step error between the two corners:

   ============================  =======  =======  =======  ========
   out_gm slices 2 and 3          ss_hot   ff_cold  tt       ss_hot
                                                             seed 5
   ============================  =======  =======  =======  ========
   0.445 and 0.645 of slice 1     2.26 dB  1.70 dB  1.08 dB  3.09 dB
   0.49 and 0.735                 2.02 dB  2.02 dB  1.38 dB
   0.54 and 0.83 (kept)           1.79 dB  2.34 dB           2.67 dB
   ============================  =======  =======  =======  ========

   Each slice's degeneration falls as its current rises, so its gm scales
   with the current. The power at tt rose from 65.4 to 66.4 mW (power).
   All figures are sparam or power runs at one corner with the extracted
   cell; the 2.67 dB is seed 5 of a ``signoff sim`` run with 12 samples
   at ss_hot, in which seed 3 stopped on its operating point.

Stress margin of logic-driven gates
   Every lv gate driven by ttd_ctrl sees exactly vdd_logic, so the stress
   row lv_stress reads 1.32 V at ff_cold (vdd_logic 1.32 V) against its
   1.32 V limit. It passes at equality.

Logic overshoot on the switch gates
   Once the stress bench took its maxima over a sequence of code changes,
   the edges of h1 and h2 overshot vdd_logic by about 23 mV at ff_cold,
   and the out_gm enable switches saw 1.343 V against the 1.32 V limit
   (stress, ff_cold, schematic). Any overshoot fails a limit that the DC
   level meets at equality, so the switch gates now sit at 0.9 of the logic
   level behind a 2 kohm and 18 kohm rppd divider, which also filters the
   edge. The divider draws about 66 uA from each logic output, and h1 reads
   1.10 V at tt instead of 1.2 V.

Common path compressed on the RF model
   With the line and the cell on the RF model the line no longer expands
   enough to cancel the common path, and every setting compressed. Code 0
   at vtune 0 lost 1.34 ps from 20.5 to 39.5 GHz at ss_hot, and the delay
   variation reached 2.04 ps at ss_hot and 1.84 ps at ff_hot (sparam,
   schematic cell). Most of it is the summing-node pole. A 60 pH ind_q15 in
   series with each 33 ohm summing load peaks that pole, and the variation
   fell to 1.59 ps at ss_hot and 1.17 ps at ff_hot, with about 2 dB more
   gain (same benches and cell).

Operating points at ss_hot
   After the RF-model line and the new cell were merged, the direct Newton
   iteration failed at every operating point, and at ss_hot gmin and
   source stepping failed too at one or two settings, so the sparam run
   stopped (code 1 or 3, vtune 0.15 V). The kit's HBT self-heating starts
   from a NaN temperature at a zero initial guess. An rshunt of 1 Gohm from
   every node to ground, set in the [spice] options of both configurations,
   let all 36 settings converge. With 1 Tohm instead, one AC sweep (code 2,
   vtune 0.75 V, ss_hot) came out with phase noise that read as 1.6 ps of
   delay variation, while 1 Gohm gave smooth sweeps (largest second
   difference of the group delay 0.03 ps).

Run time of the extracted cell
   Extraction splits an RF-model MOS into its fingers, and each finger runs
   the kit's non-quasi-static PSP model. With the 45-finger tails the
   extracted channel took about 45 minutes for one sparam corner with
   other runs beside it. The tails now have 30 fingers of 3 um, the sparam
   bench checks one operating point a code instead of one a setting (each
   AC sweep takes its own) and sweeps codes 0 to 2 on a 0.5 GHz grid (now
   0.25 GHz, entry "Operating points and the sign-off time"), and
   the channel benches run KLU, which was about 25% faster than the sparse
   solver on one AC sweep. Every node of the extracted cells in 27 AC plots
   also filled about 3.7 GB a run, and runs in parallel stopped, so the
   sparam and drift benches keep only the vectors that they measure, and
   the stress bench keeps only the device terminals that its post reads. The noise bench
   stays on the sparse solver, because KLU breaks .noise. Wider fingers of
   9 or 4.5 um broke the drawn tail rows in DRC and LVS and were not kept.

Operating points and the sign-off time
   The channel's sign-off took about 40 minutes on 8 cores, and the sparam
   bench was most of it: each of its 30 operating points took about 1500
   Newton iterations (about 10 s at tt), because KLU met a singular matrix
   at the first step and dynamic gmin stepping took over; the AC sweeps
   themselves take well under a second. Tried, each on copies of the
   generated decks:

   - gmin stepping in factors of 100: 180 iterations at tt with the same
     operating point, but the stepping then failed at ff, 1.71 V, 105 C
     (a crossed corner) and at mismatch seeds 1 and 6 of ss_hot; dropped.
   - factors of 20: failed at ss_cold; dropped.
   - the sparse solver: 177 iterations with no singular matrix, but each
     iteration is five times slower; not kept.
   - a relative pivot threshold of 0.01 in KLU (``option pivrel=1e-2``):
     77 iterations at tt, the same operating points to the seventh digit,
     and all 27 operating points of ss_cold, of the crossed corner above
     and of ss_hot seeds 1 and 6 converge, but the first one at ff_cold
     stops; 0.1 and 0.03 stop at ff_cold too.
   - a threshold of 0.005: nine operating points (codes 0 to 2, vtune 0,
     0.6 and 1.2 V) converge at every locked corner, at ff and fs at
     105 C (crossed) and at ss_hot seeds 1 and 6, in 160 to 1800
     iterations each. Kept in the sparam, drift, p1db and stress benches;
     the sign-off run is the test of the rest.

   The sparam bench also went to the 0.25 GHz grid of the architecture,
   which costs nothing next to the operating points (tt: delay variation
   1.71 ps instead of 1.70 ps, every other figure the same). A maximum
   step of 2 ps in the p1db bench moved the P1dB at tt from 3.75 to
   4.02 dBm and saved under a minute, and ramps of 0.5 us in the powerup
   bench stopped its first run at tt with too small a time step at the
   reset release (at 1.6 us, and at 1.8 us with a 1 ns edge), so both
   benches keep their timing.

   With those changes CI took 37 minutes (36 minutes of it the channel's
   sign-off, 12,100 s of bench runs on 8 cores). Its tail was the powerup
   bench: its row comes after the locked rows, so its runs started
   10 to 16 minutes in and took up to 18 minutes, three supply orders one
   after the other. The supply order is now a parameter of the deck that
   row powerup_state sets (``at = {supply_order = [1, 2, 3]}``), so the
   three orders of a corner run side by side, and ``meas/powerup.tcl``
   reads the order from the ramps of its one run. Ramps written with
   parameter expressions (``{supply_order == 2 ? 1.2u : 0.1u}``) stopped
   the VCC-first runs at ff_cold at 1.01 us with too small a time step on
   a varactor tap (xch.xline.vc1), so the control section reads the order
   from a source's value and sets the same PWL points by ``alter`` as the
   three-run deck did.

P1dB run time
   With the extracted cells each 0.8 ns power step took about a minute, and
   the five p1db runs of one sign-off took about 25 minutes beside the other
   benches, near the 30 minute limit of a run. The transients are now 0.6 ns
   (the DFT needs 0.2 ns of settling and 10 periods), and the steps below
   -6 dBm are -18 and -10 dBm only, the first being the small-signal
   reference; from -6 dBm up they stay 2 dB apart around the compression
   point.

Line varactor at the largest drive
   Once the stress bench took its maxima over the largest drive of the
   p1db bench, a line varactor read 1.86 V between its terminals at
   ff_cold. Two faults of the bench hid part of the picture. Its source
   amplitude was 0.71 V a side, a 1.41 V differential peak, which is 4 dBm
   available from 100 ohm and not the 10 dBm of the p1db bench's top step
   (P = |Vsrc|^2/(8 x 100 ohm) gives 2.83 V for 10 dBm). And in the first
   picoseconds of every transient the RF-model varactors of the line jump
   by about 0.6 V with no drive at all (n1p and n2p at 1.81 V after 0.2 ps
   at tt with -6 dBm, 0 dBm and 10 dBm alike), because their
   non-quasi-static charges start away from the operating point; that
   jump set the 1.81 V and 1.86 V figures. The bench now drives 1.41 V a
   side, and ``meas/stress.tcl`` reads each transient from 0.1 ns on (the
   first code change is at 2 ns; tcltests stress-2.4 to 2.6). At 4 dBm the
   true largest span was 1.54 V at tt.

   At 10 dBm the line input swings about 0.7 V above its DC level, which
   is vtune itself, so a varactor whose gate sits on the line sees its
   gate 1.90 V above the substrate at tt, 1.92 V at ff_cold, 1.94 V at
   ss_cold, 1.90 V at ff_hot and 1.88 V at ss_hot (stress, extracted
   cell). The npn13G2 stay at or under 1.57 V at that drive. Attempts,
   each at tt with 10 dBm, code 2:

   1. The line held at 1.05 V at the top of vtune (the stress deck's drive
      run with vtune 1.05 V, run by hand): 1.73 V at the line input. The
      sparam table at tt loses 0.17 ps of range and fine range between
      vtune 1.05 and 1.2 V, which the overlap row cannot spare.
   2. The line held at 0.9 V (same run at vtune 0.9 V): 1.57 V. The range
      at tt falls to 10.96 ps, which leaves ff_cold (10.31 ps) under
      10 ps.
   3. Any other placement, by calculation: the varactor needs about 0.85 V
      from gate to channel for full inversion at ss_cold (threshold, half
      its C-V step, the spread of the taps), and the source sets 0.7 V of
      swing on top of it in either orientation and with either device
      type, so the span cannot fall under about 1.55 V. A cap_cmim in
      series that halves the swing also cuts the capacitance ratio from
      about 2.8 to 1.9, which gives about 2.5 ps of the 3.67 ps of fine
      range that range and overlap need.
   4. A series divider, simulated: the varactors of each node made 1.5
      times larger behind a 147 fF cap_cmim (twice their largest
      capacitance), each gate held at vtf through 20 kohm. The varactor
      gates peak at 1.67 V at tt and 1.72 V at ss_cold, but the maximum
      moves to the input equaliser XMeq, whose drain sits on the line at
      vtune and reaches 1.92 V (tt) and 1.94 V (ss_cold) whatever the
      varactors do. The fine range falls from 4.10 to 3.59 ps, the range
      from 11.30 to 10.79 ps and the section delay rises from 3.78 to
      3.91 ps, and the delay variation grows from 1.49 to 1.86 ps at tt
      (stress, lcline and sparam at tt, extracted cell). It was not kept.

   Scaling the 0.7 V swing, the 1.32 V limit holds up to about -5 dBm of
   available input at vtune 1.2 V (calculation, not a run), just over the
   -6 dBm that the P1dB row asks for. Row lv_stress stays in
   signoff/pending at 1.94 V (ss_cold) with these attempts; the lowest
   figure of an attempt, 1.57 V at tt, breaks the range row, and with the
   divider the equaliser holds the maximum at the same 1.92 to 1.94 V.
   The ttd_ctrl standard cells, read apart as stress.logic_vmax_v, reach
   1.56 V inside a latch during the code changes at ff_cold; no row
   judges that figure.

Planted circuit faults and the drawn cell
   The planted fault hop_cap_too_wide patched the schematic of gmrc_cell,
   which the channel no longer simulates once the cell's layout key is
   set, so it could not be caught. Its first replacement, an out_gm tail
   mirror typed ten times too wide, stopped the power transient with
   timestep too small instead of failing the power row, and a crash is no
   catch. The fault is now line_inductor_typo, the middle inductors of the
   line typed 216p for 126p, which takes the section delay to 4.27 ps at
   ss_hot (lcline, schematic line).

Power-up from a dead supply
   At zero supply the channel's transient took about 0.2 ns steps, so the
   first powerup bench (10 us ramps over 30 us) took 8 minutes a run on the
   schematic cell. With the extracted cells even 2 us ramps over 8 us ran
   past 20 minutes for one of the three runs at ss_hot. The ramps are now
   1 us over 4 us with a relative tolerance of 1e-3 in that bench alone,
   which is enough for the states it checks. The bias start-up itself keeps
   its 10 us ramp in the startup bench. With the extracted cells KLU also
   stopped the first powerup run at tt at 0.2 ns (timestep too small on the
   line input), so that bench stays on the sparse solver.

   That bench then ran into the 30 minute limit of its runs. Cut into short
   pieces, the first run at tt reached 102 ns in 10 s without
   ``alterparam`` and ``reset``, but not in several minutes with them.
   Ramps written as behavioural sources with min and max crawled as well,
   and with them the first run once stopped at 13 ps on the self-heating
   of the PTAT copy's HBT (xch.xbias.xqc) at zero current. Plain PWL
   sources whose points are set by ``alter`` for each run, with every run
   starting from a dead channel (``uic``), let the bench finish: 0 wrong
   states in all three runs at tt in about 11 minutes (powerup, tt,
   extracted cell).

Phase lead of a hop
   The relative phase delay at 30 GHz falls short of the group delay, so no
   setting reaches the 8.84 ps that a 45 degree beam needs at ff_cold. The
   gmrc bench deck at tt, with its sweep widened to 0.1 to 40 GHz (hand run,
   extracted cell), gives a hop against the direct path a group delay of
   4.01, 3.98 and 3.82 ps at 20, 30 and 40 GHz but a phase delay of 2.55,
   3.03 and 3.25 ps. Below 10 GHz the hop's gain falls (-2.0 dB at 10 GHz,
   -7.1 dB at 1 GHz) and its phase leads, because the 1 pF coupling into
   the next emitter is a high-pass, and the group delay peaks at 5 to
   10 GHz (11.8 ps at 5 GHz). What a hop gains in group delay above its
   corner it lost in phase below it, about 0.95 ps a hop at 30 GHz. A half
   state loses less (3.25 ps group, 3.15 ps phase at 30 GHz). A larger
   coupling capacitor moves the corner down, but its bottom plate loads the
   thru node and lengthens a hop that already misses its project row, and
   it would move the delay variation, which misses its limit. The channel
   keeps the 1 pF capacitor, and sparam.phase_range_ps and squint_deg
   give the phase lead at every corner.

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

Input pair in triode at ff, 105 C, 1.89 V with slow passives
   At this crossed corner the pair (bulk on its tail) had 0.185 V across it
   against a saturation voltage of 0.208 V, and the stability bench read
   17 dB of loop gain at 0 degrees at 10 Hz, so it gave no margin. The pair's
   tail sits at tap + Vsg, tied to ground, while the output sits one mirror
   Vsg below VCC, so a high supply at 105 C closes the room. The pair's bulk
   now goes to VCC, where the body effect lifts the tail with the supply, and
   the tap moves from 0.85 to 0.80 of the branch voltage to give the tail
   back its room at -40 C and 1.71 V. Loads of 14/8 instead of 8/8 hold
   the systematic offset, so iptat1 and iref stay within 0.7% of their
   earlier values at the five corners. The pair now has 0.345 V against
   0.213 V there, with 95.5 degrees and 17.7 dB of margin. Over the five
   corners and the nine crossed corners the worst margins are 69.3 degrees
   (ss_cold_rc_fast) and 15.9 dB (ff_cold), and start-up takes at most
   0.39 us (stability and startup benches, schematic). Tried and dropped:
   the bulk change alone (iptat1 at ff_hot -1.4%), pairs of 20/4 and 10/4
   (a quarter of the area doubles the random offset) and 20/8 (0.07 V above
   saturation at the crossed corner).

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

Mismatch seeds without an operating point at ss_hot
   At ss_hot, seeds 3, 4, 5 and 12 of the locked twelve, and seeds 14, 15
   and 19 beyond them, fail a single operating point somewhere in the
   sparam bench (seed 12 in state 0 at vtune 0.3 V, seed 4 in state 1 at
   0.15 V, seed 5 in state 2 at 0.3 V). Each of these seeds has one
   operating point, and the circuit reaches it: a ramp of VCC from 0 to
   1.71 V in 5 mV DC steps, and a power-up transient of 4 us from zero,
   both end on the point that a converged op gives, to five digits, and
   every bench check passes there in every state (hand runs of the sparam
   deck of seed 12 with the extracted cell). A change of vtune by 1 mV
   makes each failing point converge, and vtune does not reach the cells'
   DC, so a single failure is chaotic. ngspice's dynamic gmin stepping
   stalls (at 3.6e-7 S for seed 12) while it passes through states that do
   not exist at DC: the PTAT mirror fully on, the tail gates at 0.17 to
   0.58 V because gmin loads the internal nodes of the sixty RF-model tail
   fingers, and the bases not yet lowered. The first NaN of the HBT
   self-heating limiter appears in that passage.

   Self-heating is not running away. Raising every HBT's thermal
   resistance by 20% raises each temperature rise by 20.0 +- 0.1%, at
   nominal ss_hot and at seed 32, the largest PTAT draw (XQop 13.2 K), so
   the electrothermal loop gain is at most 0.01, because the tails force
   the currents. What makes ss_hot slow is the self-heating at 105 C: of
   twenty operating points (seeds 3, 4, 5 and 12, states 0 to 4), nine
   converge in under 1000 iterations as they are, all twenty with every HBT
   at 27 C, and nineteen with self-heating off in the cells and out_gm. A
   point in states 1 to 4 takes 1400 to 3100 iterations at ss_hot against
   100 to 300 at tt. Holding the floating nodes pdt, hp and tm with
   100 kohm helped only within the scatter (1 failure in 40 against 3), and
   the pdt hold moved the thru base of a split cell, so it was dropped, as
   were a 23% larger replica emitter resistor and merged tails. The
   bench still computes each point by gmin stepping, so these seeds stay
   unmeasured. Carrying a power-up transient's point into each AC sweep is
   the route left, and ngspice's own transient operating point
   (optran) failed on all three points.

   The same runs show that the bias block's PTAT output spreads from 165
   to 357 uA a branch over 39 seeds at ss_hot (mean 232 uA, sigma 18%), so
   at the high draws the cell tails sit in their knee (e1p 0.22 to
   0.31 V).

Stale cell instance in the LC line bench
   The LC line bench loads the line with one gmrc_cell, and its instance
   kept the port list from before the split input, so every lcline run of
   the first clean-clone run of the five-state channel stopped on 'too few
   parameters'. The instance now carries split, and the five corners were
   rerun alone (3.78 ps a section at tt, 3.84 ps at ff_cold).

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
Metal3 tracks, one a net, except for short nets that never overlap, which
share a track. The split select, the emitter-holding load and the split trim
sit under the two ends of the bias row, each group with its own substrate
tie: the devices on pf (XCpf, XMsp, XMhs, XMhc, XRh) under the thru lowering
path, and the trim (XMts, XMtr, XRtr) under the out lowering path, next to
bo. The input filters sit beside the inverters they feed, mirrored about the
axis. VCC is a TopMetal1 strap across the top, and ground one across the
first bias tracks.

.. image:: gmrc_cell_layout.png

The cell is 19,954 um2 (``signoff run signoff/gmrc_cell.toml``, figure
gmrc_cell.area_um2), against 19,826 um2 before the split devices, because
the bias row got shorter when its control devices were regrouped. It is
clean in the kit's DRC deck and matches the schematic in LVS (the same run).
Every port and the probed inner nets (ctp, ctn, vbr, er, gmain, enb, seln,
pdt, pdo, ct, co, go, bt, bo, pf, sf, ef, hh, hp, tr, ts) are labelled on
metal in the top cell. The RF part (switches, emitter straps, collector
leads, base and load resistors, capacitors and tails) is the same geometry
as before the split.

The wiring capacitance below is from ``signoff extract`` (Magic,
capacitance only), summed over every coupling of the net. It was taken
before the base resistors, the hop capacitor and the cascodes were resized
(entries below and in the Gm-RC section) and has not been taken again.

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

Tail fingers and the extracted hop
   The tails went from 45 fingers of 2 um to 30 fingers of 3 um to cut the
   channel's run time (see the channel entries). On the extracted cell the
   hop then reads 4.76 ps at tt, 5.27 ps at ss_hot, 5.11 ps at ss_cold,
   3.92 ps at ff_cold and 4.24 ps at ff_hot, with a variation of 1.62 ps and
   a compression of 1.61 ps at ss_hot (``signoff run
   signoff/gmrc_cell.toml``, extracted). The row still misses at ss_hot.

Retuning the hop on the extracted cell
   Three changes were tried on the extracted cell with the gmrc bench:

   ======  ===========================================  ==========  ==============  =============
   #       Change from the earlier cell                 Hop at tt   Hop at ss_hot   Variation
   ======  ===========================================  ==========  ==============  =============
   before  30 ohm base, 20 fF hop capacitor             4.76 ps     5.27 ps         1.62 ps
   1       hop capacitor 6 fF (2 um plate)              4.47 ps     not run         0.33 ps (tt)
   2       base resistors 20 ohm (10 um wide)           4.16 ps     not run         0.20 ps (tt)
   3       2 and a 10 fF hop capacitor (2.6 um plate)   3.99 ps     4.65 ps         0.86 ps
   ======  ===========================================  ==========  ==============  =============

   The variation column is at ss_hot where that corner was run. The 2 um
   plate of attempt 1 breaks TM1.a on its top-plate lead, while attempt 3
   is clean in DRC and LVS, and it is the cell now drawn. ``signoff run
   signoff/gmrc_cell.toml`` on it reads a hop of 3.99, 4.65, 4.38, 3.29 and
   3.56 ps and a variation of 0.16, 0.86, 0.55, 0.14 and 0.11 ps at tt,
   ss_hot, ss_cold, ff_cold and ff_hot (extracted), so the cell's row is
   met. The hop still compresses by 0.86 ps at ss_hot against the 0.67 ps
   of row hop_compression.

   In the channel (sparam, one ``signoff sim`` run a corner, extracted
   cell) the retuned cell took the delay variation at tt from 2.40 to
   1.71 ps and the gain spread at ss_hot from 2.92 to 2.24 dB. The overlap
   rose from -0.34 to 0.36 ps at tt and from -0.46 to 0.07 ps at ss_hot,
   and reads -0.17 ps at ss_cold and 1.42 ps at ff_cold:

   =======  ==========  ===========  ============  ============  ==========
   Corner   Range       Fine range   Steps         Overlap       Variation
   =======  ==========  ===========  ============  ============  ==========
   tt       11.44 ps    4.10 ps      3.60, 3.74    0.36 ps       1.71 ps
   ss_hot   10.77 ps    3.70 ps      3.63, 3.42    0.07 ps       1.32 ps
   ss_cold  12.23 ps    4.05 ps      3.94, 4.23    -0.17 ps      1.74 ps
   ff_cold  10.31 ps    4.40 ps      2.94, 2.98    1.42 ps       1.66 ps
   =======  ==========  ===========  ============  ============  ==========

   The coarse step runs from 2.94 ps at ff_cold to 4.23 ps at ss_cold while
   the fine range runs the other way, from 4.40 to 3.70 ps. The overlap
   needs each step at most the fine range less 0.5 ps (3.20 ps at ss_hot)
   and the range needs it at least (10 - F)/2 (2.80 ps at ff_cold), so the
   step may spread by 0.4 ps over the corners against the 1.3 ps it does.
   A shorter hop alone moves the miss from overlap at the slow corners to
   range at ff_cold. Closing it needs a hop that spreads less with the
   kit's resistor, capacitor and HBT corners, or a fine range that grows at
   the slow corners.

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
