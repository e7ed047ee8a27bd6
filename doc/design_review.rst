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
       over the largest drive of the p1db bench (10 dBm available), on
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

Status
------

Every finding above has its test or run in ``make test``. The runs use the
kit's RF MOS model on the signal path and the extracted netlist of the
drawn Gm-RC cell. Several covering rows are not met in the last run, and
each stands in ``signoff/pending`` with its figure and the attempts made:

- fine_overlap (DR-2, LR-2): the coarse step spreads by 1.3 ps over the
  corners against the 0.4 ps that range and overlap together allow.
- delay_variation (DR-5): the line expands by about 1 ps at vtune 1.2 V.
- hop_delay and hop_compression (project rows of DR-2 and DR-3).
- gain_spread_mismatch (LR-13): with the raised out_gm steps the seeds that
  run read at most 2.67 dB at ss_hot, but seed 3 of the 12 at ss_hot stops
  on its first operating point, so the row is not measured.
- lv_stress (LR-9, LR-14): code changes stay at or under 1.32 V, but the
  largest drive of the p1db bench (10 dBm) puts 1.94 V across a line
  varactor at ss_cold, because the gate sits on the line at vtune and the
  line is the first block. Two simulated attempts and a calculation show
  no placement under about 1.55 V at that drive.

The power-up bench of LR-7 now runs with the extracted cells and reads 0
wrong states at all five corners (powerup, one ``signoff sim`` run a
corner), so row powerup_state is met. The squint of LR-5 is printed but
not worked down, and the model rows that compare the model's phase with
the transistors come with the model, which is not built yet.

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
  feedback at 10 Hz, so the stability bench gives no margin there. The
  bias still starts and settles. Not mended yet.

The other misses at the crossings are the overlap, delay-variation and hop
rows that already stand in signoff/pending, and the power at 105 C with
fast transistors or fast passives (75 to 89 mW), where the specification
holds the power limit at tt only.
