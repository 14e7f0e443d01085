Design review
=============

The plan was reviewed before design work began, and a second set of cases was
raised against the plan and the specification later. Each finding is listed
below with the case that fails, its severity, what was done, and the test or
run that covers it. Findings R1 to R10 come from the first review, S1 to S3
from the second. Where the fix is not built yet, the item is on
``signoff/pending``. Figures are from the schematic, in the last
``signoff run signoff/harvester.toml`` unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - 5 dBm, 1.5 V cell, ss_cold. With one shared gate, M2's body at vss and
       M1's n-well at vbat, a gate must swing past both thresholds and puts
       2.0 to 2.2 V across a gate and a drain or body.
     - serious
     - Each gate has its own DC-block capacitor and divider feed, both fed
       from L2, and both bodies sit at mid (M2 in a p-well over a deep
       n-well). This did not close the row. The doubler itself puts vbat plus
       one conduction drop across each device, and the first cut reaches
       2.09 to 2.52 V at 5 dBm. The row stays open.
     - stress_5dbm (pending); per-pair peaks printed by the pce bench;
       swing budget in design_notes.rst
   * - R2
     - RF off, bodies at mid. M2 and M1 form a stack from vbat to vss whose
       gate-source voltages add up to the tap separation, so a separation
       near Vtn + abs(Vtp) drains microamps.
     - serious
     - Confirmed: 0.19 V of separation drained 2.6 uA at ff_hot, 1.5 V. The
       taps now sit 1.5% of vbias apart, and M2 is 0.25 um long.
     - drain_rf_off (met, 315 nA at ff_hot)
   * - R3
     - The gates settle through megohms and picofarads over thousands of
       cycles, so a fixed short run reads an unsettled figure, and a failed
       operating point starts the gates at 0 V.
     - serious
     - An explicit operating point voids the run when it fails (a 1 V witness
       node must read 1 V). Each gate mean must lie within 2 mV of its
       operating-point voltage. The time constant is about 10,000 cycles, so
       the bench holds each gate at its operating point through a DC-only
       fixture and releases it before the last window (design_notes.rst).
     - every pce, diode and idle figure; tests/cases op_*, gate_*;
       ``make reference``
   * - R4
     - -10 dBm, ss_cold. The cell current is near zero and its 0.5% drift is
       never met.
     - serious
     - The drift is judged against the larger of the current and 5% of
       Pavail/Vcell.
     - tests/cases drift_floor_inside, drift_floor_outside
   * - R5
     - Gate capacitance of 1.2 to 1.7 pF costs 5 to 8 points in L2 and loads
       rf beyond what the match absorbs.
     - serious
     - M1 has about 1.2 pF of gate and M2 about 0.2 pF, each behind a 1 pF
       DC block, and the core's own capacitance replaces most of C1. The gate
       path loss is inside the simulated PCE (Q of 50 in L2, sectioned feed
       resistors), which reads 52.3% at tt. The loss is not broken out until
       the model exists.
     - pce_0dbm, s11 rows; model split (pending)
   * - R6
     - -8 dBm into 1.2 V with a match near 250 ohm: rf reaches only 0.56 V and
       no charge flows.
     - serious
     - The match was sized at -8 dBm first. L1 of 38 nH charges the cell
       with 20.5% at ss_cold and keeps S11 at -9.6 dB at tt, 0 dBm.
     - charge_m8dbm (met at every corner); s11 rows
   * - R7
     - The kit's ESD pads clamp rf and grf, which swing below vss.
     - minor
     - rf and grf need analog pads without a diode to vss. The top level
       loads both with 0.2 pF of estimated pad capacitance.
     - spice/harvester.spice; datasheet pin table (pending)
   * - R8
     - With M1's n-well at vbat, current from mid into the well counts as
       cell charge.
     - minor
     - Gone with bodies at mid. The bench prints how far mid goes beyond each
       rail, and the well junctions are in the schematic. mid still goes up
       to 0.72 V past a rail at 5 dBm, which forward-biases the well
       junctions.
     - mid_below_vss_v and mid_above_vbat_v lines; substrate_injection
       (pending)
   * - R9
     - RF switched on at full amplitude rings to twice its steady swing.
     - minor
     - The source amplitude ramps over the first 100 cycles.
     - stress_5dbm; bench/measure.inc
   * - R10
     - The diode and model benches cost more than one pce run.
     - minor
     - Budgets per bench. A pce run of 1,000 cycles takes about 20 s of one
       core, the diode bench about 45 s.
     - CI time, recorded in the closing record of each landing
   * - S1
     - The gate feed resistors are RC lines at 915 MHz. Four resistor ends on
       the gates burn about 4 points at 0 dBm, and a lumped resistor model
       shows none of it.
     - serious
     - Confirmed: sectioning the feed cost 9 points of the draft's PCE. Each
       gate now has one feed resistor from a shared tap, so two ends sit on
       gates, not four, and the 200 um at each gate end is drawn in 20
       sections of 10 um in the schematic.
     - tests/check_netlist.py (section count and order); every pce figure
   * - S2
     - The gate time constant is several times its budget, so settling runs
       cannot finish in CI time.
     - serious
     - Confirmed and larger: about 10,000 cycles with M1's gate. The
       bench holds each gate at its operating point through a DC-only
       fixture and releases it 110 cycles before the end. Stress is taken
       over the whole run, hold included. A long run without the hold is a
       make target outside CI.
     - gate offset lines of every run; ``make reference``
   * - S3
     - Rows specified on the extracted core sit in a configuration of kind
       models, which judges the schematic, so a release could pass without
       layout.
     - serious
     - Not built yet. The extracted rows are listed on signoff/pending until
       a kind analog configuration runs the drawn core.
     - extracted_rows and layout (pending)
