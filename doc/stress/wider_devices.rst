Stress attempt: wider devices
=============================

This attempt makes M1 and M2 twice as wide, so that each conducts its peak
current with a smaller drop. mid then swings less far past vss and vbat,
which should lower the drain-source pairs and leave the gates less drive to
supply. The wider devices load rf and the gate branch with twice the
capacitance, so the match was retuned with a few values of L1 and L2.

The runs belong to the design at commit 30ad12d: L1 of 31 nH, L2 of 29 nH,
M1 pfet_01v8_lvt of 360/0.35 um in 36 fingers, M2 nfet_01v8_lvt of
60/0.25 um in 6 fingers, CBN and CBP of 22 x 22 um MIM, and taps about 1.5%
apart near vbias/2. The rectifier core is drawn by layout/rectifier_core.tcl
and simulated extracted (capacitance only). If the core is revised, the
patches must be rebased and the runs repeated before these figures apply.

Change
------

study/stress/wider_devices.patch sets M1 to 720 um and M2 to 120 um, both in
the schematic (xschem/rectifier_core.sch) and in the layout variables
(layout/rectifier_core.tcl), so that the extraction still matches the
schematic. The finger counts stay at 36 and 6, so each finger is twice as
wide. The drawn core grows from 156.2 to 163.1 um in height and stays free
of Magic DRC errors. Each retune variant is a second patch, applied after
the first, that changes L1 in xschem/lmatch.sch and L2 in
spice/harvester.spice (for example
study/stress/wider_devices_l1_26n_l2_15n.patch).

Running it
----------

You run the attempt, its variants and the unpatched design by::

   make stress-attempts ATTEMPTS="unpatched wider_devices wider_devices_l1_22n_l2_15n wider_devices_l1_22n_l2_18n wider_devices_l1_26n_l2_15n wider_devices_l1_26n_l2_18n"

study/stress_attempts.py copies the files that git tracks to
build/stress/NAME, applies the patches, runs ``make netlist layout`` in the
copy and then ``signoff sim`` of the held pce bench there (study/harvester.toml,
1,000 cycles, ``--samples 0 -j 1``) at four points, two at a time. The
stress point, for example, runs::

   signoff sim study/harvester.toml pce --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --samples 0 -j 1 --out build/runs/stress

Each figure is read from the run's spec/values.csv, and the terminal pairs
from the bench's own lines in its run.log. Each of the 20 runs of the wider
devices took 51 to 109 s of one core, and every one settled.

Results
-------

Stress is the largest voltage across two terminals of M1 or M2 over the
whole run at ss_cold, 5 dBm, 1.5 V, RF turn-on and the gate hold included.
PCE and S11 are at tt, 0 dBm, 1.2 V, and net charge at -8 dBm into 1.2 V.
Every variant that ran is listed.

.. list-table::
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
   * - wider, kept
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

M2's gate to vbat sets the stress in every row. The kept variant is the one
with the lowest stress. Its other pairs at 5 dBm are M1 gate to vss 2.285 V
and M1 mid to vss 1.987 V.

What broke
----------

No variant charges the cell at -8 dBm, at either corner. With the match
unchanged the wider devices detune it (S11 of -3.2 dB at 0 dBm) and the
stress rises to 2.81 V. Retuned, the 0 dBm figures come back (54 to 57% of
PCE), but at -8 dBm S11 stays between -0.8 and -1.6 dB, so little of the
available power reaches the rectifier and the small net current is a
discharge.
The best stress, 2.349 V with L1 of 26 nH and L2 of 15 nH, is still 0.37 V
above 1.98 V. Unlike on the first-cut schematic, the drain-source pairs do
not come under the limit here (M2 mid to vbat reads 2.19 to 2.32 V once
retuned), because the retuned match passes more power into the core at
5 dBm. The gate to drain pairs stay near 2.3 to 2.4 V, since the gate swing
that the compensation needs at 0 dBm grows with the input at 5 dBm.

The first-cut schematic gave 2.38 V with a retuned match and lost the -8 dBm
row in the same way (doc/design_failures.rst, Device stress at 5 dBm).
