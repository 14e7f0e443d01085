Stress attempt: less gate gain
==============================

This attempt lowers the gate drive of the harvester to bring the largest
terminal pair at 5 dBm under 1.98 V. The gate drive coil L2 is 17.5 nH in
place of 23 nH, which moves the gate branch further below resonance, so
both gates swing less for the same swing at rf. The ratio is the one of the
attempt on the first release's core, 22/29 (29 to 22 nH there).

The figures below hold only for the revised core at M1 L 0.48 um, with the
design files as at commit aa54e91 (the runs started at commit 726d5dd): L1
of 30.5 nH, L2 of 23 nH, M1 pfet_01v8_lvt of 450/0.48 um in 45 fingers of
10 um, M2 nfet_01v8_lvt of 90/0.25 um in 9 fingers, CBP of 28 x 28 um and
CBN of 18 x 18 um MIM, CR of 3 pF, and a divider RA/RB/RC of
7200/1400/7200 um of res_high_po_0p35 with its taps 8.9% of vbias apart
about vbias/2. The rectifier core is drawn by layout/rectifier_core.tcl and
simulated extracted (capacitance only). If the core is revised again, the
patch must be rebased and the runs repeated before these figures apply.

Change
------

study/stress/less_gate_gain.patch changes the value of L2 in
spice/harvester.spice and the comment above it. Nothing else moves.

Running it
----------

You run the attempt and the unpatched design it is compared with by::

   make stress-attempts STRESS_JOBS=2 ATTEMPTS="unpatched less_gate_gain"

study/stress_attempts.py copies the files that git tracks to
build/stress/NAME, applies the patch, runs ``make netlist layout`` in the
copy and then ``signoff sim`` of the held pce bench there (study/harvester.toml,
1,000 cycles, ``--samples 0 -j 1``) at four points, two at a time. The
stress point, for example, runs::

   signoff sim study/harvester.toml pce --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --samples 0 -j 1 --out build/runs/stress

Each figure is read from the run's spec/values.csv, and the terminal pairs
from the bench's own lines in its run.log. A patch that does not apply, a
failed run or a missing figure stops the target.

The figures come from one run of the target with every held attempt
(``make stress-attempts STRESS_JOBS=2 ATTEMPTS="unpatched less_gate_gain
wider_devices wider_devices_l1_21p6n_l2_11p9n wider_devices_l1_21p6n_l2_14p3n
wider_devices_l1_25p6n_l2_11p9n wider_devices_l1_25p6n_l2_14p3n"``), which
made 28 runs in 53 minutes of core time and 27 minutes of wall time. The
eight runs of this record, four unpatched and four with L2 of 17.5 nH, took
87 to 164 s of one core each, 16 minutes in all.

Results
-------

Stress is the largest voltage across two terminals of M1 or M2 over the
whole run, RF turn-on and the gate hold included.

.. list-table:: Revised core, extracted
   :header-rows: 1

   * - Figure
     - Point
     - Unpatched (L2 23 nH)
     - L2 17.5 nH
   * - Stress
     - ss_cold, 5 dBm, 1.5 V
     - 2.442 V (M2 gate to vbat)
     - 2.325 V (M1 gate to vss)
   * - M2 gate to vbat
     - ss_cold, 5 dBm, 1.5 V
     - 2.442 V
     - 2.306 V
   * - M1 gate to vss
     - ss_cold, 5 dBm, 1.5 V
     - 2.330 V
     - 2.325 V
   * - M2 mid to vbat
     - ss_cold, 5 dBm, 1.5 V
     - 2.133 V
     - 2.318 V
   * - PCE
     - tt, 0 dBm, 1.2 V
     - 53.38% (S11 -9.9 dB)
     - 53.78% (S11 -15.5 dB)
   * - Stress
     - tt, 0 dBm, 1.2 V
     - 1.890 V
     - 1.884 V
   * - Net charge
     - tt, -8 dBm, 1.2 V
     - 9.05 uA
     - 2.34 uA
   * - Net charge
     - ss_cold, -8 dBm, 1.2 V
     - 4.41 uA
     - 0.87 uA

What broke
----------

Stress at 5 dBm fell by 0.12 V and stays 0.35 V above 1.98 V. Less gate
swing lowers M2's gate to vbat pair by 0.14 V, but M1's gate to vss pair
barely moves and now sets the stress, and the drain-source pair of M2 rises
to 2.32 V. M1 conducts with a larger drop, so mid goes 0.82 V below vss in
place of 0.63 V. At -8 dBm the cell still charges, but with 2.34 uA at tt
and 0.87 uA at ss_cold in place of 9.05 and 4.41 uA, because less
compensation leaves both devices short of drive at low input power (S11
reads -2.0 dB there). At 0 dBm into 1.2 V the PCE holds (53.8% against
53.4%).

First release's core
--------------------

These figures belong to the first release's core (commit 30ad12d and
earlier: L1 of 31 nH, L2 of 29 nH, M1 of 360/0.35 um in 36 fingers, M2 of
60/0.25 um in 6 fingers, CBN and CBP of 22 x 22 um, taps about 1.5% apart)
and do not apply to the revised core. They came from
``make stress-attempts ATTEMPTS="unpatched less_gate_gain"`` on that core,
eight held-bench runs of 54 to 111 s each, extracted.

.. list-table:: First release's core, extracted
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

On both cores the lower L2 trades the -8 dBm charge for a small drop in
stress. The first-cut schematic gave the same picture (2.44 V, and PCE at
tt, -8 dBm falling from 24.9% to 14.2%, doc/design_failures.rst, Device
stress at 5 dBm). The gain that the -8 dBm row needs is more than a 1.5 V
cell allows at 5 dBm, so no single value of L2 meets both rows.
