Stress attempt: wider devices
=============================

This attempt makes M1 and M2 twice as wide, so that each conducts its peak
current with a smaller drop. mid then swings less far past vss and vbat,
which should lower the drain-source pairs and leave the gates less drive to
supply. The wider devices load rf and the gate branch with twice the
capacitance, so the match was retuned with a few values of L1 and L2.

The figures below hold only for the revised core at M1 L 0.48 um, with the
design files as at commit aa54e91 (the runs started at commit 726d5dd): L1
of 30.5 nH, L2 of 23 nH, M1 pfet_01v8_lvt of 450/0.48 um in 45 fingers of
10 um, M2 nfet_01v8_lvt of 90/0.25 um in 9 fingers, CBP of 28 x 28 um and
CBN of 18 x 18 um MIM, CR of 3 pF, and a divider RA/RB/RC of
7200/1400/7200 um of res_high_po_0p35 with its taps 8.9% of vbias apart
about vbias/2. The rectifier core is drawn by layout/rectifier_core.tcl and
simulated extracted (capacitance only). If the core is revised again, the
patches must be rebased and the runs repeated before these figures apply.

Change
------

study/stress/wider_devices.patch sets M1 to 900/0.48 um and M2 to
180/0.25 um, both in the schematic (xschem/rectifier_core.sch) and in the
layout variables (layout/rectifier_core.tcl), so that the extraction still
matches the schematic. The finger counts stay at 45 and 9, so each finger
is 20 um wide. The drawn core grows from 165.5 x 159.1 to 165.5 x 169.1 um.

Two more changes follow from the wider drawing. The longer M2 source bar
ends less than 0.14 um below the via pad of the stack that takes mid up to
CR, which leaves a metal2 notch (met2.2 and met2.3b), so the patch gives the strap from each
source bar to its stack a pad as wide as the stack's metal3 island. The
drawn copy is then free of Magic DRC errors, and
``signoff run signoff/rectifier_core.toml --only lvs,drc`` passes in it. The
well junction cards in spice/harvester.spice (core_wells) take the areas
and perimeters of the drawn wider core, read from its GDS:

.. list-table::
   :header-rows: 1

   * - Well
     - Revised core
     - Wider devices
   * - M1 n-well (mid)
     - 442.7 um2, 97.0 um
     - 805.9 um2, 117.0 um
   * - M2 p-well (mid) over the deep n-well
     - 83.9 um2, 38.3 um
     - 151.8 um2, 58.3 um
   * - deep n-well (vbat) with its n-well ring
     - 146.9 um2, 49.7 um
     - 243.4 um2, 69.7 um

Each retune variant is a second patch, applied after the first, that
changes L1 in xschem/lmatch.sch and L2 in spice/harvester.spice. The values
keep the ratios of the variants on the first release's core (L1 of 22 and
26 nH against 31 nH, L2 of 15 and 18 nH against 29 nH), applied to the
present 30.5 and 23 nH and rounded to 0.1 nH. Each variant is named by its
values, for example study/stress/wider_devices_l1_25p6n_l2_14p3n.patch for
L1 of 25.6 nH and L2 of 14.3 nH.

Running it
----------

You run the attempt, its variants and the unpatched design by::

   make stress-attempts STRESS_JOBS=2 ATTEMPTS="unpatched wider_devices wider_devices_l1_21p6n_l2_11p9n wider_devices_l1_21p6n_l2_14p3n wider_devices_l1_25p6n_l2_11p9n wider_devices_l1_25p6n_l2_14p3n"

study/stress_attempts.py copies the files that git tracks to
build/stress/NAME, applies the patches, runs ``make netlist layout`` in the
copy and then ``signoff sim`` of the held pce bench there (study/harvester.toml,
1,000 cycles, ``--samples 0 -j 1``) at four points, two at a time. The
stress point, for example, runs::

   signoff sim study/harvester.toml pce --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --samples 0 -j 1 --out build/runs/stress

Each figure is read from the run's spec/values.csv, and the terminal pairs
from the bench's own lines in its run.log.

The figures come from one run of the target with every held attempt (the
command above with less_gate_gain added), which made 28 runs in 53 minutes
of core time and 27 minutes of wall time. The 20 runs of the wider devices
took 69 to 163 s of one core each, 37 minutes in all, and the four
unpatched runs 8 minutes.

Results
-------

Stress is the largest voltage across two terminals of M1 or M2 over the
whole run at ss_cold, 5 dBm, 1.5 V, RF turn-on and the gate hold included.
PCE and S11 are at tt, 0 dBm, 1.2 V, and net charge at -8 dBm into 1.2 V.
Every variant that ran is listed.

.. list-table:: Revised core, extracted
   :header-rows: 1

   * - Design
     - L1, L2
     - Stress (pair)
     - M2 mid to vbat
     - PCE (S11)
     - Charge, tt
     - Charge, ss_cold
   * - unpatched
     - 30.5 nH, 23 nH
     - 2.442 V (M2 gate to vbat)
     - 2.133 V
     - 53.38% (-9.9 dB)
     - 9.05 uA
     - 4.41 uA
   * - wider, match unchanged
     - 30.5 nH, 23 nH
     - 2.425 V (M2 gate to vbat)
     - 1.637 V
     - 18.04% (-2.0 dB)
     - -0.48 uA
     - -0.11 uA
   * - wider
     - 21.6 nH, 11.9 nH
     - 2.299 V (M2 mid to vbat)
     - 2.299 V
     - 48.55% (-9.7 dB)
     - -0.09 uA
     - -0.07 uA
   * - wider
     - 21.6 nH, 14.3 nH
     - 2.272 V (M2 gate to vbat)
     - 2.210 V
     - 51.63% (-10.9 dB)
     - -0.10 uA
     - -0.07 uA
   * - wider
     - 25.6 nH, 11.9 nH
     - 2.283 V (M2 mid to vbat)
     - 2.283 V
     - 47.70% (-9.7 dB)
     - -0.003 uA
     - -0.05 uA
   * - wider, lowest stress
     - 25.6 nH, 14.3 nH
     - 2.242 V (M2 gate to vbat)
     - 2.179 V
     - 48.07% (-8.9 dB)
     - 0.016 uA
     - -0.07 uA

The variant with the lowest stress has, at 5 dBm, M1 gate to vss of
2.206 V and M1 mid to vss of 1.865 V besides the pairs above.

What broke
----------

No variant charges the cell at -8 dBm at ss_cold, and at tt the best one
gains 0.016 uA against 9.05 uA unpatched. With the match unchanged the
wider devices detune it (S11 of -2.0 dB at 0 dBm, PCE of 18%). Retuned, the
0 dBm figures come back only in part (47.7 to 51.6% of PCE against 53.4%),
and at -8 dBm S11 stays between -1.0 and -1.6 dB, so little of the
available power reaches the rectifier and the small net current is mostly
a discharge. The best stress, 2.242 V with L1 of 25.6 nH and L2 of
14.3 nH, is still 0.26 V above 1.98 V. The drain-source pairs do not come
under the limit (M2 mid to vbat reads 2.18 to 2.30 V once retuned),
because the retuned match passes more power into the core at 5 dBm, and
two variants take their stress from that pair. The gate pairs stay near 2.2
to 2.3 V, since the gate swing that the compensation needs at 0 dBm grows
with the input at 5 dBm.

First release's core
--------------------

These figures belong to the first release's core (commit 30ad12d and
earlier: L1 of 31 nH, L2 of 29 nH, M1 of 360/0.35 um in 36 fingers, M2 of
60/0.25 um in 6 fingers, CBN and CBP of 22 x 22 um, taps about 1.5% apart)
and do not apply to the revised core. They came from ``make
stress-attempts`` on that core with the attempts unpatched, wider_devices
and the variants wider_devices_l1_22n_l2_15n, wider_devices_l1_22n_l2_18n,
wider_devices_l1_26n_l2_15n and wider_devices_l1_26n_l2_18n, 24 held-bench
runs of 51 to 109 s each, extracted. The wider devices there were 720 and
120 um in 36 and 6 fingers, and the well junction cards kept the areas of
the narrower core.

.. list-table:: First release's core, extracted
   :header-rows: 1

   * - Design
     - L1, L2
     - Stress
     - M2 mid to vbat
     - PCE (S11)
     - Charge, tt
     - Charge, ss_cold
   * - unpatched
     - 31 nH, 29 nH
     - 2.637 V
     - 2.146 V
     - 57.35% (-12.9 dB)
     - 17.95 uA
     - 12.64 uA
   * - wider, match unchanged
     - 31 nH, 29 nH
     - 2.807 V
     - 1.663 V
     - 29.95% (-3.2 dB)
     - -3.06 uA
     - -0.41 uA
   * - wider
     - 22 nH, 15 nH
     - 2.368 V
     - 2.324 V
     - 49.56% (-9.3 dB)
     - -0.13 uA
     - -0.09 uA
   * - wider
     - 22 nH, 18 nH
     - 2.446 V
     - 2.213 V
     - 53.91% (-11.6 dB)
     - -0.12 uA
     - -0.09 uA
   * - wider, lowest stress
     - 26 nH, 15 nH
     - 2.349 V
     - 2.314 V
     - 54.45% (-18.5 dB)
     - -0.04 uA
     - -0.03 uA
   * - wider
     - 26 nH, 18 nH
     - 2.426 V
     - 2.186 V
     - 56.66% (-19.0 dB)
     - -0.001 uA
     - -0.02 uA

M2's gate to vbat set the stress in every row there. On both cores the
wider devices lose the -8 dBm row and leave the stress above 2.2 V. The
first-cut schematic gave 2.38 V with a retuned match and lost the -8 dBm
row in the same way (doc/design_failures.rst, Device stress at 5 dBm).
