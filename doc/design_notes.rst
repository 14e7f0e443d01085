Design notes
============

These notes give the reasoning behind the sizes of the harvester. Every
figure names the run that made it and says whether it comes from the
schematic (xschem netlists of the leaf cells under the kit's models), from
the drawn core, extracted, or from the behavioural model (doc/model.rst).

Circuit
-------

The core is a single-stage Dickson doubler. M1 (pfet_01v8_lvt) conducts from
vss into mid when rf swings low, and M2 (nfet_01v8_lvt) conducts from mid into
the cell when rf swings high. L2 on the board drives grf from rf, and two MIM
capacitors (CBN, CBP) carry that swing to the gates, in phase with mid and
larger. Each gate takes its DC level from one feed resistor (RGN, RGP) off a
shared divider (RA, RB, RC) from vbias. Both bodies sit at mid.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Reason
   * - M1
     - W 450 um, L 0.48 um, 45 fingers
     - the length cuts the RF-off stack leakage, which pays for the wider tap
       separation (366 nA of drain at ff_hot, 1.5 V, against 430 nA at
       0.45 um); the width keeps M1's drop low at 0 dBm
   * - M2
     - W 90 um, L 0.25 um, 9 fingers
     - L above the least 0.15 um halves the RF-off stack leakage; the width
       lowers M2's drop, and with it rf's swing and the gate pair stress
   * - CR
     - 3 pF (39 x 39 um MIM)
     - large against the capacitance at mid
   * - CBN, CBP
     - 1.6 pF and 0.68 pF (28 x 28 and 18 x 18 um MIM)
     - set each gate's share of the grf swing against its gate capacitance
   * - RA, RB, RC
     - 7200, 1400, 7200 um of res_high_po 0.35 um
     - about 14 Mohm, taps about vbias/2 and 8.9% apart, which lowers the
       stress of both gate pairs at 0 dBm (design_failures.rst, Stress at
       the operating point)
   * - RGN, RGP
     - 2000 um each, 200 um at the gate in 20 sections
     - keep the RF off the taps; one resistor end per gate
   * - L1, C1
     - 30.5 nH (board), 2 x 2 um MIM
     - the most charge at ss_cold, -8 dBm with S11 under -8 dB at 0 dBm
   * - L2
     - 23 nH (board)
     - below resonance with the gate branch, so the gates follow mid

Swing budget
------------

The swing budget lists, for every terminal pair of M1 and M2, the largest
voltage over a whole 5 dBm run including RF turn-on. The runs are those of
``make pins`` at ss_cold and ff_hot (extracted core, present design with
M1 450/0.48 um and L1 30.5 nH). M1's source and body are both mid, and so
are M2's, so six pairs cover both devices.

.. list-table::
   :header-rows: 1

   * - Pair (V)
     - ss_cold, 1.2 V
     - ss_cold, 1.5 V
     - ff_hot, 1.2 V
     - ff_hot, 1.5 V
   * - M1 gate to drain (gate_p, vss)
     - 2.04
     - 2.33
     - 2.04
     - 2.35
   * - M1 gate to source (gate_p, mid)
     - 0.74
     - 0.74
     - 0.75
     - 0.78
   * - M1 drain to source (mid, vss)
     - 1.60
     - 1.88
     - 1.67
     - 1.92
   * - M2 gate to drain (gate_n, vbat)
     - 2.15
     - 2.44
     - 2.02
     - 2.33
   * - M2 gate to source (gate_n, mid)
     - 0.96
     - 0.99
     - 0.96
     - 1.01
   * - M2 drain to source (mid, vbat)
     - 1.90
     - 2.13
     - 1.77
     - 2.03

The gate-source pairs are safe, because the gates follow mid in phase. The
drain-source pairs are set by the doubler itself: mid swings from one
conduction drop below vss to one drop above vbat, so each device sees vbat
plus a drop. At 5 dBm the drops are 0.4 to 0.7 V, so a 1.5 V cell cannot stay
under 1.98 V unless both drops fall below 0.48 V. The gate-drain pairs are
worse, because the gate swings beyond mid by the compensation. The largest
pair is 2.44 V, M2's gate to drain at ss_cold and 1.5 V (2.64 V on the first
release). At 0 dBm and 1.2 V the largest pair is 1.890 V at tt (M1 gate to
drain), 1.946 V at ss_cold (M2 gate to drain) and 1.870 V at ff_hot (same
runs), inside the 1.98 V of the row stress_0dbm. The levers tried and the
analysis that puts the 5 dBm stress row out of reach with 1.8 V rectifier
devices in this doubler are in design_failures.rst (Device stress at 5 dBm,
Stress at the operating point).

Match
-----

The match was sized from the -8 dBm row first: L1 runs from the port to rf,
and the core's own capacitance is the shunt element, so C1 is left at a
2 x 2 um trim site. On the first-cut schematic, with estimated wire loads,
L1 of 38 nH charged the cell with 32.8 uA at -8 dBm and read -9.6 dB at tt,
0 dBm (pce bench, schematic). The drawn core carries more capacitance on mid
and on the gates than those estimates, so the match was sized again on the
extracted core with ``make match-sweep``, and L1 was 31 nH on the first
release (design_failures.rst, Match detuned by the extracted core). The
revised drive took it to 29.5 nH and then 30.5 nH, the most charge at
ss_cold, -8 dBm (design_failures.rst, Margins of the static drive). Note that the
schematic alone, now without wire loads, is no longer matched by this L1 at
-8 dBm: sign-off figures come from the extracted core.

Gate capacitance and gate-path loss
-----------------------------------

M1 has about 1.8 pF of gate and M2 about 0.2 pF, behind DC blocks of 1.6
and 0.68 pF (CBP and CBN). The L2 branch runs below its resonance with that
load, so the gates follow mid in phase with a larger swing: 1.27 V of gate_p
and 1.34 V of gate_n against 0.95 V of rf (half of peak to peak) at tt,
0 dBm, 1.2 V (``make pins``, extracted, present design). On the first-cut
schematic (L1 38 nH), L2's series loss
dissipated 17 uW, 1.7 points of the available 1 mW, inside the 5-point
gate-path budget, and L1's dissipated 60 uW, 6.0 points, at its 6-point
budget (the mean of V squared over R across each coil's loss resistor over
the last 100 cycles, in a copy of the signoff pce deck that is not kept).
The energy balance of the extracted core (``make loss-split``,
doc/studies.rst, Loss split) splits the same losses element by element.


Gate time constant and cycle count
----------------------------------

Each gate settles through its feed and the divider, about 5 Mohm, into its
gate and DC-block capacitance, about 2.2 pF for M1. That gives about 11 us, or
10,000 cycles, against the plan's target of 1,500. Three time constants would
take 30,000 cycles and about 10 minutes a run.

The gate's steady-state mean is its operating-point voltage, so the bench
holds each gate there instead of waiting. A fixture in bench/measure.inc pulls
the low-passed gate voltage to its operating point through 20 kohm, so it
carries no RF current, and releases it 110 cycles before the end with a
3-cycle fade. The transient is 1,000 cycles: 100 of ramp, then the hold until
cycle 890. The first window (cycles 800 to 900) is therefore held for all but
its last 10 cycles, and the last window (900 to 1,000) is free. The drift test
compares the two, which is sound because the hold carries no current while a
gate sits at its operating point, so a release that moved the cell current
would show as drift. The last window then checks each gate mean against its
operating point, within 2 mV. A hold that loads the gates at RF would add loss
while it acts, so the low-pass keeps it out of the RF path.

The release is late because a free gate drifts in simulation, by about
0.6 mV every 100 cycles at ff_hot in an earlier cut, so an early release
fails the 2 mV test for a reason that is not settling. The drift is
numerical. The kit's MOS models have no gate current (igcmod = igbmod = 0),
the other parts on a gate node are linear, and ``make gate-current`` reads a
mean gate current of the devices alone that changes with the time step and
the tolerance (M1 1.08 nA at T/100 and 0.72 nA at T/400, -0.08 nA with reltol
tightened to 1e-6, at ff, 70 C, with the gate swing of 0 dBm). The hold is
valid for that reason, since it keeps each gate at the mean that the circuit
holds in exact arithmetic. The record is in design_failures.rst (Gate drift
after the hold is released).

The stress pairs read each DUT's own gate_n and gate_p nets, whether the
gates are held or free. A DUT whose gates are tied to mid, such as the
diode-tied reference of bench/diode.sp, must be listed in the deck's
``tied`` variable, and a DUT with neither gate nets nor that listing voids
the run. A free-gate deck therefore cannot read M2's gate to vbat as mid to
vbat (tests/cases/stress_free_gates.sp). The reference bench also prints its
free_gate figures (PCE, net charge, stress, the six pairs and the drift)
when its gates fail the 2 mV test, as they must behind an element that moves
the gate DC on purpose. Such a figure holds only where the drift test
passes.

Long reference run
------------------

``make reference`` runs bench/reference.sp: the same harvester at tt, 0 dBm,
1.2 V, without the gate hold, for 50,000 cycles (about five time constants).
It read 52.01% with free gates against 52.34% from the held 1,000-cycle
bench, 0.33 points apart; its gates ended 19 and 36 mV off their operating
points, which design_failures.rst explains.
