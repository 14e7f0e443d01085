Stress attempt: less gate gain
==============================

This attempt lowers the gate drive of the harvester to bring the largest
terminal pair at 5 dBm under 1.98 V. The gate drive coil L2 is 22 nH in
place of 29 nH, which moves the gate branch further below resonance, so
both gates swing less for the same swing at rf.

The runs belong to the design at commit 30ad12d: L1 of 31 nH, L2 of 29 nH,
M1 pfet_01v8_lvt of 360/0.35 um in 36 fingers, M2 nfet_01v8_lvt of
60/0.25 um in 6 fingers, CBN and CBP of 22 x 22 um MIM, and taps about 1.5%
apart near vbias/2. The rectifier core is drawn by layout/rectifier_core.tcl
and simulated extracted (capacitance only). If the core is revised, the
patch must be rebased and the runs repeated before these figures apply.

Change
------

study/stress/less_gate_gain.patch changes one line of spice/harvester.spice,
the value of L2. Nothing else moves.

Running it
----------

You run the attempt and the unpatched design it is compared with by::

   make stress-attempts ATTEMPTS="unpatched less_gate_gain"

study/stress_attempts.py copies the files that git tracks to
build/stress/NAME, applies the patch, runs ``make netlist layout`` in the
copy and then ``signoff sim`` of the held pce bench there (study/harvester.toml,
1,000 cycles, ``--samples 0 -j 1``) at four points, two at a time. The
stress point, for example, runs::

   signoff sim study/harvester.toml pce --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --samples 0 -j 1 --out build/runs/stress

Each figure is read from the run's spec/values.csv, and the terminal pairs
from the bench's own lines in its run.log. A patch that does not apply, a
failed run or a missing figure stops the target. Each of the eight runs took
54 to 111 s of one core.

Results
-------

Stress is the largest voltage across two terminals of M1 or M2 over the
whole run, RF turn-on and the gate hold included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Unpatched (L2 29 nH)
     - L2 22 nH
   * - Stress
     - ss_cold, 5 dBm, 1.5 V
     - 2.637 V (M2 gate to vbat)
     - 2.473 V (M2 gate to vbat)
   * - M1 gate to vss
     - ss_cold, 5 dBm, 1.5 V
     - 2.455 V
     - 2.437 V
   * - M2 mid to vbat
     - ss_cold, 5 dBm, 1.5 V
     - 2.146 V
     - 2.327 V
   * - PCE
     - tt, 0 dBm, 1.2 V
     - 57.35% (S11 -12.9 dB)
     - 55.72% (S11 -22.1 dB)
   * - Stress
     - tt, 0 dBm, 1.2 V
     - 2.005 V
     - 1.945 V
   * - Net charge
     - tt, -8 dBm, 1.2 V
     - 17.95 uA
     - 1.10 uA
   * - Net charge
     - ss_cold, -8 dBm, 1.2 V
     - 12.64 uA
     - 0.42 uA

What broke
----------

Stress at 5 dBm fell by only 0.16 V and stays 0.49 V above 1.98 V. Less gate
swing lowers the gate pairs a little, but the drain-source pair of M2 rises
to 2.33 V, because M1 now conducts with a larger drop and mid goes 0.83 V
below vss in place of 0.65 V. The -8 dBm row is nearly lost. The cell still charges, but
with 1.10 uA at tt and 0.42 uA at ss_cold in place of 17.95 and 12.64 uA,
because less compensation leaves both devices short of drive at low input
power (S11 reads -1.7 dB there). Note that the operating point at 0 dBm into
1.2 V passes 1.98 V with this gain (1.945 V against 2.005 V), at a cost of
1.6 points of PCE.

The first-cut schematic gave the same picture (2.44 V, and PCE at tt, -8 dBm
falling from 24.9% to 14.2%, doc/design_failures.rst, Device stress at
5 dBm). The gain that the -8 dBm row needs is more than a 1.5 V cell allows
at 5 dBm, so no single value of L2 meets both rows.
