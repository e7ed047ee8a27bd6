Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below names the failing case, the
fix that the design carries, and the test or run that covers it. A finding
whose run does not pass yet is marked open and stands in ``signoff/pending``.
Figures come from ``signoff run signoff/ttd.toml`` on the schematic unless a
row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-0
     - critical
     - A common-base npn13G2 with a stacked switch pair needs about 1.85 V at
       -40 C, against a 1.71 V supply.
     - The switch is folded into the common-base stage. Two npn13G2 share each
       emitter and the raised base picks the collector.
     - stress bench (row npn_vce) and every sparam row at ss_cold
   * - DR-1
     - critical
     - A 160 pH, 100 fF section is 4.3 ps at 30 GHz, over the 4 ps limit.
     - Sections are sized on their 30 GHz group delay at every corner
       (141 pH, 3.74 to 3.92 ps a section at most capacitance).
     - row lc_section_delay at every corner (lcline bench)
   * - DR-2
     - critical
     - The hop time constant moves by -21 to +25% over the corners, so the
       range falls short at ff_cold and the overlap at ss_hot.
     - The hop is built on Nx=8 switches (half the emitter resistance, no
       high injection at 105 C) with MOS capacitance on the collector. The
       HBT's own part still moves the hop by -20 to +25% (2.60 to 4.06 ps),
       so the hop_delay row stays open, and the fine range is sized to
       cover that spread: oxide-only line capacitance and a
       threshold-tracking line bias hold it within -8 to +8%.
     - rows delay_range and fine_overlap at every corner; gmrc bench prints
       the hop delay per corner (project row hop_delay)
   * - DR-3
     - critical
     - One real pole gives at most 2.65 ps at 30 GHz, and two real poles cost
       2.5 dB a hop.
     - The hop is second order with complex poles. The base resistors make
       the next emitter inductive (about rb/wT) against the MOS capacitance
       on the collector. out_gm slices follow the measured hop loss.
     - gmrc bench (hop delay, compression, loss); rows gain_spread and
       gain_spread_mismatch
   * - DR-4
     - critical
     - A bias block that sinks its currents gives Vgs of zero in every tail.
     - bias_banba sources its PTAT currents from PMOS drains into the tail
       diodes.
     - startup bench measures the currents at the tail diodes; every sparam
       row
   * - DR-5
     - major
     - Compressing hops and common path push code 2 at vtune 0 past 1.6 ps
       at ss_hot.
     - Hops are flat to within 0.4 ps, and the common path compresses by
       about as much as the line expands at mid vtune (see SR-2).
     - row delay_variation at every corner
   * - DR-6
     - major
     - At ff_cold and least capacitance Z0 is 66 ohm and S11 is -9.4 dB.
     - Part of each node's capacitance is an inverted lv gate on a fixed
       bias, which cuts the capacitance ratio, L is set for about 50 ohm at
       the geometric mean, and RM is 47 ohm.
     - row input_match at every corner
   * - DR-7
     - major
     - The drift budget left out the common path (1.05 ps against 1.0 ps).
     - Common path budgeted at 0.3 ps, varactor held to 0.2 ps by the
       threshold-tracking line bias (see SR-1).
     - row supply_temp_drift at every corner
   * - DR-8
     - major
     - An idle switch transistor sees 1.69 V at ff_cold, and a bypassed cell
       without base bias sees 1.89 V.
     - Emitters near 0.3 V, base bias kept in bypassed cells, keep-alive
       tails.
     - stress bench rows npn_vce and lv_stress at every corner; tcltest
       ``stress.test`` checks that the bench lists every npn13G2 and lv
       device of the blocks
   * - DR-9
     - major
     - Cells, slices and the bandgap at zero current stall the self-heating
       model, so code 0 and every figure referred to it are lost.
     - Keep-alive tails in bypassed cells and off slices. The startup bench
       runs the bandgap with selft 0. Every bench stops when an operating
       point is out of range.
     - sparam at code 0 at every corner; startup at ss_cold and ff_cold
   * - DR-10
     - major
     - A failed measure keeps the previous point's value, so a lost drift
       point drops out silently.
     - The drift bench deletes each point's file before the point, and
       ``meas/drift.tcl`` prints nothing unless all nine points are there.
     - tcltest ``drift.test``: one point missing gives no figure
   * - DR-11
     - minor
     - Group delay taken as plus the phase derivative reads -4 ps for 4 ps.
     - Group delay is minus the derivative of the unwrapped phase.
     - tcltest ``delay.test``: a 4 ps ramp reads +4 ps, wrapped too, and the
       sign-flipped ramp reads -4 ps
   * - DR-12
     - major
     - A transient operating point or an unpowered logic supply can leave
       the latch at mid-rail and the cells undefined.
     - Logic outputs at 0 V select code 0 with cells 2 and 3 bypassed. Every
       transient holds upd and rst_n from t = 0.
     - powerup bench (project row powerup_state): the whole channel with its
       logic on transistors ramps VCC and vdd_logic in both orders and once
       with vdd_logic off, and h1, h2 and the tail and thru state of every
       cell are checked at the end; logic reset test (row logic_reset)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR-1
     - major
     - The varactor bias cannot track the NMOS threshold, because one side of
       each varactor is the line, tied to the 0.3 V emitter of cell 1, and
       the other is the vtune pin. A 0.1 V threshold shift over temperature
       costs about 0.37 ps, and the drift total reaches 1.07 ps.
     - The line is AC coupled to RM and biased one NMOS threshold below a
       flat voltage (the flat iref of bias_banba into an rppd, through an
       lv NMOS follower with the varactors' own body bias), so the varactors
       switch at the same vtune over temperature. The follower runs in weak
       inversion, so the line's mid-setting delay falls slightly with
       temperature and cancels part of the hop and common-path drift.
     - row supply_temp_drift at every corner (drift bench)
   * - SR-2
     - major
     - With compression counted positive, code 2 at vtune 0 and code 0 at
       vtune 1.2 V balance only when the common path compresses (about
       0.4 ps at ss_hot). The plan asked for a small net expansion, which
       gives 2.06 ps at ss_hot.
     - The common path is set to a net compression, mostly from the
       summing-node pole, whose loads were cut to 33 ohm to size it. At tt
       the line alone expands by 0.29 ps at vtune 0 and 1.63 ps at 1.2 V,
       and code 0 of the whole channel compresses by 0.64 ps and expands by
       0.80 ps there, so the common path compresses by about 0.9 ps (delay at
       20.5 GHz less that at 39.5 GHz, taken from the raw files of the
       sparam and lcline runs at tt).
     - row delay_variation at every corner

Review of the landed channel
----------------------------

The landed schematic was read device by device, its figures reproduced by
an independent bench, its blocks rerun on the kit's RF MOS model, and its
benches run at corners outside the lock and with more mismatch seeds.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-1
     - critical
     - Every MOS capacitor on the 30 GHz path ran the quasi-static model,
       which overstates its Q several times. With ``rfmode=1`` the range at
       tt fell to 9.50 ps and the line's fine range at ss_hot to 2.65 ps.
     - ``rfmode=1`` on every MOS with a terminal on a signal net. The line
       was resized on the RF model with the gate on the line, 0.25 um
       channels and two instances a tap (attempts a to q in the design
       notes).
     - tcltest ``devices-1.1`` (RF model on every signal-net MOS of every
       block); lcline prints node C and Q at 30 GHz at vtune 0 and 1.2 V;
       every sparam and lcline row at the five corners
   * - LR-2
     - critical
     - The hop moved 1.56 times over the corners, so range and overlap
       could not both hold.
     - Hop capacitance on cap_cmim, coupling on a 1 pF cap_rfcmim, tail and
       base resistors retuned (ten recorded attempts). The spread is still
       about 1.42 times on the gmrc bench, set by the HBT and the kit
       corners moving together.
     - rows delay_range and fine_overlap at every corner; gmrc prints the
       hop per corner (project row hop_delay)
   * - LR-3
     - major
     - cap_cmim carries no bottom plate, and the line nodes and inductor
       leads carried no wire load.
     - Coupling capacitors in the cell are cap_rfcmim (plate and substrate
       in the model), the line's 2 pF coupling capacitors carry 13.1 fF of
       estimated plate on their pin and RM sides, and every line node and
       inductor lead carries an estimated wire load. The drawn cell brings
       its own extracted wiring.
     - row lc_section_delay and every sparam row, on the extracted cell
   * - LR-4
     - major
     - RF-model varactors move the line's loss by about 3.4 dB over vtune.
     - A triode lv NMOS across the line input with its channel at the line's
       DC level (vtune) and its gate two diode drops above the top tap, so
       it is strongest at vtune 0.
     - rows gain_spread and gain_spread_mismatch; lcline prints the line's
       gain spread over vtune
   * - LR-5
     - major
     - Each hop adds a constant phase lead, so a 45 deg beam squints
       while every group-delay row is met.
     - sparam prints the relative phase delay of every setting and the
       squint of a two-channel array (``meas/squint.tcl``). The squint is
       not worked down yet.
     - stretch project row squint (sparam.squint_deg); tcltest
       ``squint.test``; the model rows stay pending with the model
   * - LR-6
     - major
     - No cap_cmim beside the line's varactors.
     - A cap_cmim at every line node.
     - tcltest ``devices-2.1``
   * - LR-7
     - major
     - DR-12 was claimed covered by the bias start-up bench, which has no
       logic and no cells.
     - Channel power-up bench in both supply orders and with vdd_logic off.
     - project row powerup_state (powerup bench); tcltest ``powerup.test``
   * - LR-8
     - minor
     - The gmrc and lcline benches took ideal bias currents.
     - Both benches instantiate bias_banba.
     - gmrc and lcline benches
   * - LR-9
     - minor
     - The stress rows looked at operating points only.
     - The stress bench also takes maxima over a code-change sequence and
       over a 10 dBm overdrive (available power), on
       every device that the simulated netlist holds, each transient read
       from 0.1 ns on (``meas/stress.tcl``).
     - rows npn_vce and lv_stress; tcltest ``stress.test``
   * - LR-10
     - minor
     - Loop-gain combination, settling time, stress picks and the power
       average were written inside decks.
     - Moved to ``meas/stability.tcl``, ``meas/startup.tcl``,
       ``meas/stress.tcl`` and ``meas/power.tcl``.
     - tcltest ``stability.test``, ``startup.test``, ``stress.test`` and
       ``power.test``, each with known answers and garbled inputs
   * - LR-11
     - minor
     - Gain and noise figure were not printed.
     - sparam prints the smallest and largest S21 at 30 GHz; the noise
       bench prints the noise figure at 30 GHz at codes 0 and 2.
     - sparam and noise benches; tcltest ``noise.test``
   * - LR-12
     - major
     - S11 reached -9.94 dB at ff, 1.89 V, 105 C.
     - The lock has the corner ff_hot. The line's new impedance and the
       cell's emitter resistance, kept at its landed value, set the match.
     - row input_match at ff_hot
   * - LR-13
     - major
     - 4 of 12 mismatch seeds at ss_hot missed the gain spread, because the
       hop loss grows at 105 C while the out_gm steps are fixed.
     - Mismatch runs at tt and ss_hot. The out_gm steps are raised so that
       the step error is centred between ss_hot (-0.7 dB a code before)
       and ff_cold (+0.5 dB); no temperature slope serves both corners.
     - row gain_spread_mismatch at tt and ss_hot
   * - LR-14
     - major
     - A code change put 1.657 V on an npn13G2 and the logic edge 1.34 to
       1.36 V on an lv device.
     - Make-before-break base switching (the out base lowers behind a
       0.5 ns filter on an hv cascode), select and enable nodes at 0.85 of
       vbr through filtered dividers, hv cascodes over the lowering
       switches, and out_gm switch gates at 0.9 of the logic level.
     - rows npn_vce and lv_stress over the code-change transient of the
       stress bench

Review of the drawn channel
---------------------------

The channel on the RF model with the drawn, extracted Gm-RC cell was rerun
whole, its held-out four-port and pulse benches agreed with the project's
extractor, and a split path switch was probed on the extracted channel.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TR-1
     - critical
     - Overlap -0.76 ps at ss_hot and -0.19 ps at ss_cold. The hop is an RC
       delay 1.42 times longer at ss_hot than at ff_cold, and the fine range
       an LC delay that moves the other way.
     - Interpolated half steps: a split cell gives states 1 and 3 between
       the coarse codes, so the coarse step is about half a hop.
     - rows fine_overlap and delay_range at every corner over five states
       (sparam); the overlap at the locked seeds is read from the
       gain_spread_mismatch runs
   * - TR-2
     - major
     - The split probe landed at 0.25 to 0.29 of a hop at ss_hot and the
       half states varied by 1.93 to 1.98 ps over the band there.
     - A PTAT trim lowers the out base of a split cell by about 40 mV and
       the holding load keeps its emitter level. The landing is 0.36 to
       0.76 over the corners at 30 GHz, not 0.4 to 0.6, and the half state
       still varies by 2.28 ps at ss_hot (design notes, "Half steps"). Open.
     - row delay_variation (pending); sparam.half_position_min and
       half_position_max; gmrc.landing_20ghz, landing_30ghz and
       landing_40ghz at every corner
   * - TR-3
     - major
     - Delay variation 1.66 to 1.69 ps at tt, ss_cold and ff_cold, always at
       vtune 1.2 V, where the line's peak near 33 GHz grows with the
       section delay.
     - Not mended. Six line re-centrings were tried; the best took tt to
       1.39 ps and ss_cold to 1.46 ps but left ss_hot at 2.26 ps, because
       the rest of the channel bends the delay the opposite way at ss_hot
       and at ff_cold, and the half states compress inside the split cell
       (design notes, "Line re-centred for flatness, tried and not
       kept").
     - row delay_variation (pending)
   * - TR-4
     - major
     - The logic outputs carried the out_gm dividers and sagged to 0.957 V
       at ss_hot, and the out-base cascode took its gate from them, so
       every hop read 0.21 ps shorter and the range fell to 9.79 ps at one
       crossed corner.
     - Logic outputs drive gates only, behind series filters. Both lowering
       cascodes take their gates from vbr, and the split state's levels
       and the out_gm slice currents come from the blocks' own bias.
     - tests/logic_outputs.test (no resistive path from a logic output to
       a rail); rows delay_range and fine_overlap; powerup bench
   * - TR-5
     - major
     - lv_stress read only analog devices, while the h2 latch saw 1.56 V at
       a code change at ff_cold and the varactors 1.43 V at the channel's
       own P1dB.
     - Every sg13_lv device, logic included, is held at the operating
       points. The analog ones are held over code changes through every
       state at -6 dBm, vtune 1.2 V. The logic's transient maximum is
       printed beside the same cell into an equal capacitor. The 10 dBm
       row stays printed.
     - rows lv_operating and lv_signal (stress bench);
       stress.logic_vmax_v beside stress.logic_ref_vmax_v; row lv_stress
   * - TR-6
     - major
     - At ss_hot, 7 of 40 mismatch seeds never reach an operating point,
       so gain_spread_mismatch is not measured.
     - Analysed, not mended. Each failing seed has one operating point,
       which a DC supply ramp and a power-up transient both reach, and
       self-heating is not running away (loop gain at most 0.01). ngspice's
       gmin stepping stalls in states that do not exist at DC (design
       notes, "Mismatch seeds without an operating point at ss_hot").
       ``make seeds`` runs seeds 13 to 40 at tt and ss_hot outside CI and
       writes doc/seeds.txt; it has not been run on the final circuit.
     - row gain_spread_mismatch (pending)
   * - TR-7
     - major
     - At ff, 1.89 V, 105 C with slow passives the bandgap amplifier pair
       has 0.19 V across it and the loop reads positive feedback at 10 Hz.
     - The pair's bulk goes to VCC and the tap on R2 moves to 0.8, so the
       pair keeps 0.345 V there (95.5 deg, 17.7 dB). The output currents
       stay within 0.7% at the five corners (design notes, "Bias").
     - rows bias_phase_margin, bias_gain_margin and bias_startup at the
       five corners in CI, and at the nine crossed corners with
       ``signoff sim corners/crossed.toml stability startup``
   * - TR-8
     - major
     - The relative phase delay at 30 GHz is 2.2 to 2.6 ps shorter than
       the group delay, and at ff_cold no setting reaches a 45 degree beam.
     - Traced to the hop's coupling high-pass, which leads in phase below
       10 GHz, about 0.95 ps a hop at 30 GHz (design notes, "Phase lead of
       a hop"). Not worked down, because the larger coupling capacitor
       lengthens the hop and the delay variation is not met yet.
     - sparam.phase_range_ps and sparam.squint_deg at every corner
   * - TR-9
     - minor
     - With other work on the cores p1db timed out at 30 minutes, and each
       powerup run took about 20 minutes.
     - Partly mended. The powerup bench uses KLU (a run at ff_hot from over
       20 minutes to 22 s), the gmrc bench a KLU pivot threshold (ss_cold
       from 18 minutes to 40 s), and the p1db bench steps from -6 to 8 dBm
       (8.7 minutes at ss_hot). A sparam run at ss_hot still takes 12.8
       minutes on a quiet machine and up to 19 minutes with the cores
       shared, because gmin stepping needs 1400 to 3100 iterations an
       operating point there. Not closed.
     - run times in the README's CI line

Review of the half-step plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - AR-1
     - critical
     - The split pair divides its current differently at each frequency,
       so the half state lands at 0.37, 0.29 and 0.13 of a hop at ss_hot
       (20, 30, 40 GHz).
     - Neutralising the collector feedback and raising the split cell's
       base resistance were tried and dropped (design notes). The split
       cell terminates the line with a lower impedance than a full cell,
       but the current into cell 1 keeps its delay in every state to
       within 0.1 ps; the compression is the out share of the split pair,
       which leads and sits 5.5 to 7 dB below the thru share. Not mended. A PTAT trim centres the landing
       at 30 GHz as far as one trim can over the corners.
     - gmrc.landing_* at every corner; sparam.half_position_*; rows
       fine_overlap (met) and delay_variation (pending)
   * - AR-2
     - critical
     - Three out_gm slices cannot level five states.
     - Four thermometer slices of 0.36, 0.18, 0.56 and 0.27 of slice 0,
       current and degeneration scaled together.
     - rows gain_spread and gain_spread_mismatch
   * - AR-3
     - critical
     - In the split state vbr unloads, cell 1's emitter rises 0.17 V and
       lifts the line to 1.27 V at vtune 1.2 V for about 100 ns.
     - A holding load on vbr, a copy of the lowering path switched by
       split.
     - stress.settle_ns and row lv_signal over code changes under signal
   * - AR-4
     - major
     - The kit's own cells overshoot 1.32 V on their edges at vdd_logic
       1.32 V, so no transient limit on the logic can pass.
     - Operating points hold every device; transients hold the analog
       devices; the logic's transient maximum is printed beside the same
       cell into an equal capacitor.
     - stress.lv_op_vmax_v, lv_signal_vmax_v, logic_vmax_v and
       logic_ref_vmax_v
   * - AR-5
     - minor
     - Five states cost about 1.7 times the sweep, and mismatch runs
       might not fit.
     - The benches keep their solver settings, and each run is timed.
     - run times in the README's CI line

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - PR-1
     - major
     - 50 ohm a leg to ground pulls the out_gm collectors toward half of
       VCC, and the port table allowed it.
     - The table asks for a load without a DC path to ground.
     - channel benches, loaded floating at DC

Status
------

Every finding above has its test or run in ``make test``, except TR-3,
TR-6, TR-8 and TR-9, which are listed as not mended, and TR-7, whose
crossed corner runs outside CI. The runs use the kit's RF MOS
model on the signal path and the extracted netlist of the drawn Gm-RC cell.
The figures below are from the sign-off run of ``make test`` on a clean
clone. Several covering rows are not met, and each stands in
``signoff/pending`` with its figure and the attempts made:

- delay_variation (DR-5, TR-2, TR-3): the half states at ss_hot compress
  toward 40 GHz, and the full states still expand at vtune 1.2 V.
- hop_delay and hop_compression (project rows of DR-2 and DR-3).
- gain_spread_mismatch (LR-13, TR-6): seeds 3, 7 and 12 of the 12 at
  ss_hot stop on an operating point in the clean-clone run of 634e540;
  the seeds that ran read at most 2.51 dB.
- lv_stress (LR-9, TR-5): the 10 dBm overdrive puts about 1.9 V across a
  line varactor.
- lv_signal (TR-5): the line varactor at the line input sees the 1.2 V of
  vtune plus the swing of -6 dBm.

fine_overlap (DR-2, LR-2, TR-1) is met at every corner with the half steps.
The squint of LR-5 and TR-8 is printed but not worked down, and the model
rows that compare the model's phase with the transistors come with the
model, which is not built yet.

Crossed corners
---------------

The block benches and the channel's sparam and power benches were also run
at nine crossings inside the specification's ranges (``make crossed``,
outside CI; table and figures in the design notes, entry "Crossed
corners"). Two faults showed there that no locked corner shows:

- At ss, 1.71 V, 105 C with fast resistors and capacitors, the out path of
  a thru cell stayed partly on and the range fell to 7.83 ps. The out
  lowering cascodes were widened, which takes the range there to 9.79 ps,
  still short of 10 ps. A lowering drive above the logic supply is the
  next step.
- At ff, 1.89 V, 105 C with slow resistors and capacitors, the bandgap
  amplifier's pair has 0.19 V across it and the loop probe reads positive
  feedback at 10 Hz, so the stability bench gave no margin there. The
  pair's bulk now goes to VCC and the tap moves to 0.8 (TR-7), which gives
  95.5 deg and 17.7 dB there, and the stability and startup benches meet
  their rows at all nine crossings (``signoff sim corners/crossed.toml``,
  schematic bias block).

``make crossed`` has not been rerun whole on the five-state channel. The
first fault above stands in signoff/pending under a key of the project's
own with its figure from the last run.

The other misses at the crossings are the overlap, delay-variation and hop
rows that already stand in signoff/pending, and the power at 105 C with
fast transistors or fast passives (75 to 89 mW), where the specification
holds the power limit at tt only.
