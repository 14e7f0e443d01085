Design review
=============

The plan was reviewed before design work began, and a further set of cases
was raised against the plan and the specification later. Each finding is
listed below with the case that fails, its severity, what was done, and the
test or run that covers it. Findings R1 to R10 come from the first review and
S1 to S3 from that further set. Findings D1 to D7 come from the second
round, a review of the plan as revised after the first cut, G1 to G5 from
the third, on the gate drive after the specification, and L1 to L5 from the
fourth, on the first limiter plan. Each round has a table of its own. Where
a row of the specification is not met, the item is on ``signoff/pending``,
and where a covering test or run is not built yet, the table says so.
Figures are from the extracted core, in the last ``signoff run
signoff/harvester.toml``, unless the row names another run or view.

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

Third round
-----------

The plan for revising the gate drive after the specification was reviewed
across ordinary operation, limits and mode changes, and budgets. Each
finding was checked against the figures of the extracted core (``make
sweep``, the pin table in README.md and bench/measure.inc). Gn is gate_n's
peak over vbat and Gp is minus gate_p's trough, each device's peak drive
while it conducts, and s is tapn - tapp.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - ff_hot, both cells, -20 to -12.5 dBm, which no run reaches because
       the sweep starts at -10 dBm. Below sensitivity both gates swing about
       the RF-off level of mid, which multiplies the RF-off stack leakage by
       about sqrt(I0(Acn/nVt) I0(Acp/nVt)). The estimate is -0.6 uA at
       -20 dBm and -1.9 uA at -15 dBm into 1.5 V, and -1.5 uA at -15 dBm
       into 1.2 V. A 500 nA goal then leaves the stack a few tens of nA,
       against 191 nA today.
     - serious
     - The drain under weak RF is swept from -20 dBm in 2.5 dB steps (1 dB
       near sensitivity), both cells and every corner, before a lever is
       chosen. The lasting fix is compensation that acts only while mid
       reaches the rails, which needs a loop.
     - the weak-RF sweep from -20 dBm in ``make sweep`` (doc/weak_rf.csv);
       the pending key weak_rf_drain, a row at the worst point once it is met
   * - G2
     - ss_cold, 0 dBm, 1.2 V: the M2 gate to vbat and M1 gate to vss pairs
       read 2.08 and 2.00 V, and both must reach 1.93 V. For gates
       symmetric about their taps, M2 gate to vbat is Gn + 2 (vbat - tapn)
       and M1 gate to vss is Gp + 2 tapp, so gain, widths and drops only
       move stress from one device to the other. Their sum,
       2 vbat - 2 s + Gn + Gp, must fall by 0.22 V. At 1.5 V the same
       identity caps each peak drive near 0.48 V whatever the gain.
     - serious
     - The revision is costed in tap positions and peak drives by these
       identities: the tap common mode balances the two devices, then s or
       the drives pay for the sum. The 1.5 V rating and the 5 dBm row need
       the RF limited, which is the limiter's work.
     - stress_0dbm, a project row at 0 dBm into 1.2 V at every corner; the
       design steps of ``make drive-steps``; stress at 0 dBm in the crossings record
       (doc/studies.rst); the safe input power table
   * - G3
     - ss_cold, 0 dBm, 1.2 V, stress over the whole run. A gate DC level
       set by the RF through a resistive path cannot follow the 100-cycle
       ramp. With a 200-cycle time constant 79% of the move is still
       missing when the ramp ends (about 2.05 V), and the path loads the
       gate with at least its capacitance over the time constant (10 uS for
       200 cycles, 200 uS for 10 cycles, about 17 points at 0 dBm).
     - serious
     - The gate DC stays static. Any action that depends on the RF goes on
       the gain or the input, through a small control node outside the
       gates' DC path, with an attack of about 10 cycles, and stress is
       judged over the whole run from RF turn-on.
     - the stress rows, taken over the whole run; the gate clamp attempt
       (doc/stress/gate_clamps.rst); the limiter set-point study (``make
       limiter-setpoint``)
   * - G4
     - Any free-gate deck. bench/measure.inc took a DUT without listed
       gates as having both gates at mid, so M2 gate to vbat (2.08 V at
       ss_cold) would read as mid to vbat (1.66 V), a false pass. The hold
       also hides a rectified gate offset: 100 mV of offset shows as about
       0.6 mV before the release, inside the 2 mV test.
     - serious
     - Done for the stress pairs: every DUT's pairs read its own gate_n and
       gate_p, held or free. A DUT whose gates are tied to mid must be
       listed in the deck's ``tied`` variable (bench/diode.sp lists the
       diode-tied reference), and a DUT with neither voids the run. Any
       nonlinear element on a gate gets an extracted run without the hold,
       of five gate time constants, at ss_cold, -8 dBm and tt, 0 dBm.
     - tests/cases stress_free_gates, gate_nets_missing, tied_held,
       tied_unknown and kept_figures; the free-gate reference runs of the
       gate clamp attempt (doc/stress/gate_clamps.rst)
   * - G5
     - tt and ss_cold, -7.5 to -2.5 dBm. The model fixes each gate's mean
       at its tap, so a detector, clamp or device path that moves the mean
       breaks model_agreement. L2 of 22 nH in place of 29 nH moved PCE at
       tt, -8 dBm by 10.7 points.
     - serious
     - Before any element that moves a gate mean, the model solves the
       gate means by charge balance, with that element's I-V from a block
       deck at the same corner. Elements on the gain or the input enter the
       model's network or a block deck (D3). The design has no such element
       yet, so the solver is not built.
     - model_agreement

Three further findings came from checks of the extracted core rather than
from the review.

.. list-table::
   :header-rows: 1
   :widths: 40 8 32 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - tt, 0 dBm, 1.2 V. The model reads S11 of -15.6 dB against the
       transistors' -12.9 dB, and its loss split puts 29.0 points in
       conduction and 2.7 in reflection, where an energy balance of the
       transistor run finds 25.5 and 5.4. The PCE agrees because the two
       errors offset.
     - minor
     - None in the model yet. The split is to be checked against the
       transistor energy balance at every sweep point before the model is
       used to choose a lever.
     - model_agreement (PCE only); ``make loss-split``, which puts the
       model's split beside the transistors' (doc/model.rst)
   * - ss_cold, -8 dBm, 1.2 V. The gate-end feed sections lose 12.4 points,
       four times both devices together, so they set the sensitivity and
       with it the gain that the -8 dBm row needs. Each feed is a
       distributed RC line whose input conductance, about
       sqrt(w C' / 2 R'), is near 15 uS extracted whatever its length.
     - serious
     - Lower the feed's C'/R'. A device in the DC path instead must hold the
       1.98 V rule, must not rectify the gate swing, and its leakage sets
       the gate DC.
     - ``make loss-split``; charge_m8dbm on the extracted core; the
       res_xhigh_po attempt (design_failures.rst, Gate feed sections in
       res_xhigh_po)
   * - RF turn-on, 1.2 V cell, tt at 3 dBm, ff_hot at 3.5 dBm. The gate
       hold hides the gates' turn-on offset.
     - serious
     - Datasheet and README state the ratings as settled, with these two
       failing at turn-on.
     - datasheet, Safe input power

Fourth round
------------

The first limiter plan (a thick-oxide shunt from grf through a DC block to
vss, set by a detector of the gate swing or of mid past vbat, with an attack
of about 10 cycles) was reviewed with the same aim. The verdict was that the
block cannot work as planned. The figures are hand estimates from the pin,
stress and sweep tables of the extracted core. The RF-off drain, the load of
a 100 kohm peak detector (about 1 point at 0 dBm and 3 points at -8 dBm),
the area and the CI time were checked and found without fault. No limiter is
built: the route study (doc/studies.rst, Routes to the 5 dBm row) found
that an rf limiter alone misses the rows it must keep.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - ss_cold and ff_hot, 5 dBm, 1.5 V. A shunt conductance G at grf gives
       1/H = 0.64 + j w L2 G, so cutting the gate gain to r costs a lag of
       arccos r. 1.98 V needs r = 0.65, a lag of 49 degrees and 4.5 mS, more
       than the available power. rf collapses through L2, and the lagging
       gates drive M2 and M1 backwards, so no charge flows.
     - serious
     - Cut the input in phase, with a linear shunt at rf, so that the gates
       keep 1.56 times rf in phase with mid.
     - the limiter set-point study, ``make limiter-setpoint``
       (doc/studies.rst); route 0 of ``make routes`` with an ideal in-phase
       shunt at rf (charge at 0 and 5 dBm into 1.5 V holds at 1.88 V, the
       route misses on its window and step); no limiter block is built
   * - L2
     - ss_cold, 0 dBm, 1.5 V. mid goes 0.41 V past vbat, inside the 0.48 V
       that 1.98 V allows, while M2 gate to vbat reads 2.40 V, so a mid
       detector stays idle. A detector on a gate charges through CBN and
       shifts the gate DC by about 0.2 V for 10,000 cycles.
     - serious
     - Sense at grf the two pairs that fail: gate_p's peak over vss, and
       vbat minus gate_n's trough.
     - route 0 of ``make routes`` senses the six pairs with an ideal
       detector, so the sensing point of a real limiter was not read; no
       limiter block is built
   * - L3
     - ss_cold, 5 dBm, 1.5 V. On the 100-cycle ramp the unlimited gate
       amplitude grows 19 mV a cycle past the limit, so a 10-cycle loop
       reads about 0.19 V high (2.17 V) over the run.
     - serious
     - Peak detection with an attack of two cycles or less and a slow
       release. Stability is shown with a step in input power as well as
       with the ramp.
     - route 0 of ``make routes``: with an attack within a cycle and two
       one-cycle smoothing sections, stress over the run exceeds the
       settled pair by 15 to 20 mV on the ramp and by 40 to 180 mV on a
       3 dB step, so the row misses; no limiter block is built
   * - L4
     - 0 dBm, 1.2 V, every corner. The window between a 1.93 V static
       target and 1.98 V is 50 mV, under 4% of the gate amplitude. A
       junction-referenced threshold drifts 0.10 to 0.14 V over 0 to 70 C,
       and each 0.1 pF of idle load on grf raises the gate gain from 1.56 to
       1.84 and stress to about 2.17 V.
     - serious
     - A reference whose error fits the window and whose current fits the
       drain headroom, or a lower static target. The limiter's idle load is
       sized into L2 and the match.
     - route 0 of ``make routes``: a set point of 1.88 V acts at 0 dBm
       into 1.2 V and takes PCE under 40% at ss_cold, 1.95 V misses at
       5 dBm; the threshold bench of route 0 spreads 61 mV between two
       device thresholds; the device shunt's idle load loses the -8 dBm
       row; the limiter set-point study (``make limiter-setpoint``)
   * - L5
     - 5 dBm, both cells. A thick-oxide NMOS shunt on a node that swings
       from -2.0 to 2.15 V forward-biases its drain junction below -0.6 V
       and puts about 2 mA into the substrate beside M2's deep n-well.
     - serious
     - DC-block both channel terminals and bias them near vbat through high
       resistors, or use isolated p-wells, with a junction card for every
       well.
     - the device shunt of route 0 (channel terminals DC-blocked and held at
       vbat, which read 0.65 to 2.48 V at ss_cold, 5 dBm into 1.5 V, so its
       junctions stay reverse-biased); no limiter block is built, so no LVS
       or pin table

Fifth round
-----------

The routes to the 5 dBm row (ideal limiter, compression by the RF,
asymmetric swing, thick-oxide devices) and the paragraph on the static
revision were reviewed before the route study. Each item's test is a run of
``make routes``, recorded in doc/studies.rst, Routes to the 5 dBm row, and
doc/routes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Every route at ss_cold and ff_hot, -8 dBm into 1.2 V and 5 dBm into
       1.5 V, judged on the schematic core. L1 is tuned on the extracted
       core, so the schematic view is detuned, misses the -8 dBm row and
       reads the safe input power 3 to 3.5 dB high.
     - serious
     - Routes 0, A and B were read as schematic parts on the pins of the
       extracted core. Route C, whose devices are not drawn, was read on the
       schematic with the extracted core's pin-to-pin capacitance added and
       L1 retuned there. Its extracted confirmation was not run.
     - ``make routes``, routes-zero, routes-a, routes-b (extracted core) and
       routes-c (schematic with estimated wiring, doc/routes/route_c.rst)
   * - S2
     - 0 and 5 dBm into 1.5 V. The case against a limiter alone came from
       the core before the revision, and the window at ss_cold was never
       bracketed.
     - serious
     - The set-point study was rerun on the present core (window 0.137 to
       0.153 V at a 1.5 V cell) and route 0 was read first. It misses on
       the narrower window at a 1.2 V cell and on the 3 dB step.
     - ``make limiter-setpoint``; routes-zero of ``make routes``
   * - S3
     - Route A at 5 dBm into 1.5 V on the ramp and a 3 dB step. A varactor
       bias step lands on the gate and decays over the gate time constant,
       and the bench's hold hides it.
     - serious
     - Route A was read with free gates. The bias steps landed 0.83 and
       0.78 of themselves on gate_n and gate_p, and the cell stopped
       charging as the gate means decayed. The run covered 26,000 cycles,
       1.3 and 0.9 of the gate time constants (11,700 and 17,200 cycles on
       the present core, 19,800 and 29,300 with the route's blocks), not
       five, because five would take about five hours of one core. The step
       was not run, since the route missed first.
     - routes-a of ``make routes`` (doc/routes/route_a.rst)
   * - S4
     - Route B at 0 and 5 dBm into 1.5 V and at ss_cold, -8 dBm. The onset
       lies beyond 1.98 V without a bias shift, whose line loads like a gate
       feed, and the plan had the effect on the conducting peak backwards.
     - serious
     - Read at ss_cold, -8 dBm first, with its C(V) over the whole swing. It
       discharged the cell by 0.13 uA, and its bias lines alone cost 2.0 uA.
       The C(V) never falls below 26 to 34% of the inverted value, so the
       capacitors do not switch off on the conducting side as the plan
       assumed.
     - routes-b of ``make routes`` (doc/routes/route_b.rst)
   * - S5
     - Route C at ss_cold, -8 dBm into 1.2 V. The plan quoted thresholds of
       0.7 to 0.9 V, the equal-strength sizes cost gate capacitance and L2
       loss, and the stress figure would cover no device.
     - serious
     - The kit's thresholds were measured (0.80 / 0.89 V and -1.00 /
       -1.10 V at tt / ss). Four sizings were retuned at ss_cold, -8 dBm
       first, and the best charged the cell by 0.009 uA. The record states
       that with both devices thick-oxide the stress figure covers no
       1.8 V device.
     - routes-c of ``make routes`` (doc/routes/route_c.rst); the threshold
       bench of route 0

