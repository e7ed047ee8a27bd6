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

Status
------

Every finding above has its test or run in ``make test``. The runs are on the
schematic, with estimated wire loads, because no block is drawn yet. Each
covering row is met at every corner in the last ``signoff run`` except the
project row hop_delay of DR-2, which stays open in ``signoff/pending``: the
hop moves by -20 to +25% over the corners, while the locked rows that DR-2
protects (delay_range and fine_overlap) are met at every corner. The
extracted runs that the specification asks for come with the drawn
gmrc_cell and are listed as pending.
