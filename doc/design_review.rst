Design review
=============

The plan was reviewed before design work began, and a further set of cases
was raised against the plan and the specification later. Each finding is
listed below with the case that fails, its severity, what was done, and the
test or run that covers it. Findings R1 to R10 come from the first review and
S1 to S3 from that further set. Findings D1 to D7 come from the second
round, a review of the plan as revised after the first cut, and have a table
of their own. Where the fix is not built yet, the item is on
``signoff/pending``. Figures are from the extracted core, in the last
``signoff run signoff/harvester.toml``, unless the row names another run or
view.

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
       2.09 to 2.52 V at 5 dBm. The row is out of reach with 1.8 V rectifier
       devices in this doubler and stays printed as unmet
       (design_failures.rst, Device stress at 5 dBm).
     - stress_5dbm (unmet, pending); per-pair peaks printed by the pce bench;
       swing budget in design_notes.rst
   * - R2
     - RF off, bodies at mid. M2 and M1 form a stack from vbat to vss whose
       gate-source voltages add up to the tap separation, so a separation
       near Vtn + abs(Vtp) drains microamps.
     - serious
     - Confirmed: 0.19 V of separation drained 2.6 uA at ff_hot, 1.5 V. The
       taps now sit 1.5% of vbias apart, and M2 is 0.25 um long.
     - drain_rf_off (met, 318 nA at ff_hot)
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
       resistors), which reads 57.4% at tt. The model's split puts 5.2 points
       in the gate path at tt, 0 dBm, 1.2 V, 2.1 of them in L2
       (doc/model.rst).
     - pce_0dbm, s11 rows; the model's loss split
   * - R6
     - -8 dBm into 1.2 V with a match near 250 ohm: rf reaches only 0.56 V and
       no charge flows.
     - serious
     - The match was sized at -8 dBm first, and again on the extracted
       core. L1 of 31 nH charges the cell with 12.6 uA at ss_cold, -8 dBm,
       and keeps S11 at -12.9 dB at tt, 0 dBm. On the first-cut schematic,
       L1 of 38 nH charged the cell with 20.5% at ss_cold and read -9.6 dB at
       tt, 0 dBm.
     - charge_m8dbm (met at every corner); s11 rows
   * - R7
     - The kit's ESD pads clamp rf and grf, which swing below vss.
     - minor
     - rf and grf need analog pads without a diode to vss. The top level
       loads both with 0.2 pF of estimated pad capacitance.
     - spice/harvester.spice; datasheet pin table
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
     - Budgets per bench. A pce run of 1,000 cycles on the extracted core
       takes 74 to 134 s of one core (15 s on the schematic), the diode bench
       about twice that, and a model run its three block decks (about 15 s)
       and one pce transient. The whole CI run is recorded in the closing
       record of each landing.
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
     - The core is drawn, and signoff/harvester.toml simulates it extracted
       in every row. signoff/rectifier_core.toml, of kind analog, holds DRC,
       LVS and pce_0dbm_core on the drawn core.
     - ``signoff run signoff/rectifier_core.toml`` (DRC and LVS clean,
       55.5 to 57.4% at the three corners)

Second round
------------

The plan as revised after the first cut (device stress at a 1.5 V cell, a
limiter at high power, the drawn core and its extraction, the planted faults,
the order of work) was reviewed again with the same aim. D1 to D3 concern a
limiter. No limiter is in the design, because the limiter study failed
(design_failures.rst, Device stress at 5 dBm), so these three stand as the
rules that any later limiter or gain control must meet. Rows whose covering
test is still being built name the test and give no outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - ss_cold, 5 dBm, 1.5 V with a limiter that clips rf near 1.05 V. The
       L2 branch is a tuned low-pass, so each gate follows k times the
       fundamental of rf, up to 4/pi x 1.05 = 1.31 V for a clipped wave. With
       k of 1.17, gate_n falls to 0.75 - 1.17 x 1.31 V and sees 2.28 V to
       vbat. A limiter at rf alone does not bound the gate pairs.
     - serious
     - Rule for any later limiter: the gate drive gets its own amplitude
       limit, symmetric about each gate's DC level, with a threshold that
       falls as the cell voltage rises. An rf shunt bounds only the drops.
       No limiter is in the design. The study of symmetric gate clamps and an
       rf shunt (13 variants) met 1.98 V only where the cell stopped
       charging.
     - stress_5dbm at every corner and cell (unmet, out of reach); the
       limiter study's record in design_failures.rst
   * - D2
     - 1.2 V, 0 dBm. rf swings about 1.05 V either side of vss, because L1
       ties its DC level to the port. A thick-oxide NMOS shunt puts n+ on rf
       in the substrate and clips rf near -0.6 V, and a PMOS whose n-well is
       on rf clips the same way. The MOS models carry no well diode, so the
       simulation misses it.
     - serious
     - Rule for any device on rf, grf or a gate: it sits in a well biased to
       stay reverse over the whole swing, and every such well gets a
       junction card. No limiter is in the design. The core's own wells (M1's
       n-well at mid, M2's p-well at mid over a deep n-well at vbat) have
       their cards in spice/harvester.spice (core_wells).
     - pce_0dbm and charge_m8dbm; mid_below_vss_v and mid_above_vbat_v
       lines; LVS in signoff/rectifier_core.toml
   * - D3
     - tt and ss_cold, 2.5 to 5 dBm. A limiter carries the current that
       holds rf near its threshold, so the transistor PCE counts its loss,
       and a model without it reads high by that share, past 5 points at
       5 dBm.
     - serious
     - Rule for the model: it reports any limiter inside its matching loss,
       with the limiter's I-V from a block simulation at the same corner. No
       limiter is in the design, so the model has none to report.
     - model_agreement at 2.5 and 5 dBm
   * - D4
     - Once the core is drawn, every harvester row simulates its extracted
       layout. A planted fault that patches the core's schematic (RA at a
       tenth of its length) then moves no figure and only breaks the match
       between schematic and layout, which is a crash rather than a catch.
     - serious
     - Circuit faults patch parts that stay schematic (lmatch, the coils,
       spice/harvester.spice). The first one sets L1 to 3.1 nH for 31 nH,
       which s11_0dbm_typical catches at -0.11 dB against -8 dB (tt,
       extracted core). A divider slip became the layout fault: the tapp strap drawn to the wrong RB
       segment shorts the two taps, which LVS catches.
     - the faults check of both configurations (signoff/harvester.toml and
       signoff/rectifier_core.toml)
   * - D5
     - The plan still asked for a cycle count of at least three gate time
       constants (7,500 to 30,000 cycles), while the benches settle the
       gates by a hold and run 1,000 cycles. The 0.5% drift test cannot see
       a drift that slow.
     - minor
     - The hold is the settling method, checked by long reference runs
       without it, outside CI. On the schematic of the earlier design the
       held bench read within 0.04 points of a 100,000-cycle free run at tt,
       0 dBm and within 0.01 points at ss_cold, 5 dBm, 1.5 V. At ss_cold,
       -8 dBm the held bench first printed no figure, because the hold's
       release moved the cell current (design_failures.rst, Release step of
       the gate hold); with the fix it reads within 0.012 points of the free
       run on the schematic, and within 0.06 points of a 40,000-cycle free run
       on the extracted core (doc/studies.rst). The review's estimate
       of 18 minutes of CI does not hold: the whole of .ci/run took
       9 min 20 s on 8 cores.
     - ``make reference``; doc/studies.rst, Long reference runs
   * - D6
     - ss_cold, -8 dBm. MIM bottom plates on rf and grf placed over the
       resistor array couple part of their swing onto the poly lines, each
       of which then loads like a gate feed (about 10 uS), and a
       capacitance-only extraction of lumped resistor instances misplaces
       that loss.
     - minor
     - Keep the MIMs and every rf, grf or gate wire off the resistor array.
       The drawn core does (doc/layout.rst, Floorplan).
     - doc/layout.rst (layout note); charge_m8dbm on the extracted core
       (12.6 uA at ss_cold)
   * - D7
     - The crossing of passives against transistors used only tt
       transistors, so ss_cold never met low MIM and poly values, and the
       crossings ran only on the schematic.
     - minor
     - Add slow transistors with low passives and fast transistors with high
       passives, and rerun the crossings and the safe-input-power sweep on
       the extracted core. Done: every row but the out-of-reach stress row
       holds at all nine crossings on the extracted core.
     - doc/studies.rst, Crossings and Safe input power
