Stress attempt: DC-restoring gate clamps
========================================

This attempt bounds the gate pairs at 5 dBm with a DC-restoring clamp on
each gate. A thick-oxide nfet lifts gate_n whenever it falls a threshold
below its reference, which bounds the M2 gate to vbat pair on its low side,
and a thick-oxide pfet pulls gate_p down whenever it rises a threshold above
its own reference, which bounds the M1 gate to vss pair. Each clamp moves its
gate's DC level with the RF, which is how it works.

The figures below hold only for the revised core at M1 L 0.48 um, with the
design files as at commit aa54e91 (the clamp runs started at commit
4901d5a, the unpatched runs at 726d5dd): L1 of 30.5 nH, L2 of 23 nH, M1
pfet_01v8_lvt of 450/0.48 um in 45 fingers of 10 um, M2 nfet_01v8_lvt of
90/0.25 um in 9 fingers, CBP of 28 x 28 um and CBN of 18 x 18 um MIM, CR of
3 pF, and a divider RA/RB/RC of 7200/1400/7200 um of res_high_po_0p35 with
its taps 8.9% of vbias apart about vbias/2. The rectifier core is drawn by
layout/rectifier_core.tcl and simulated extracted (capacitance only). The
clamps are schematic parts outside the drawn core. If the core is revised
again, the patches must be rebased and the runs repeated before these
figures apply.

Change
------

study/stress/gate_clamps.patch adds the subcircuit gate_clamps to
spice/harvester.spice and places it on the core's pins gate_n, gate_p, vbat,
vbias and vss.

.. list-table::
   :header-rows: 1

   * - Part
     - Device
     - Connection
   * - clamp on gate_n
     - nfet_g5v0d10v5, W 20 um, L 0.5 um
     - drain vbat, gate ref_n, source gate_n, body vss (substrate)
   * - clamp on gate_p
     - pfet_g5v0d10v5, W 50 um, L 0.5 um
     - drain vss, gate ref_p, source gate_p, n-well vbat
   * - references
     - ideal voltage-controlled sources
     - ref_n and ref_p at fixed fractions of vbias

Two variants ran. In the first (gate_clamps) the references sit at the tap
ratios of the revised divider, 0.5443 (tapn, 8600/15800) and 0.4557 (tapp,
7200/15800) of vbias. In the second (gate_clamps_at_limit,
study/stress/gate_clamps_at_limit.patch on top of the first) they sit at
0.38 and 0.6 of vbias, as on the first release's core, so that at a 1.5 V
cell each clamp turns on as its pair nears 1.98 V. The at-limit
references do not depend on the taps, so that patch sets the same values
as before.

The MOS cards carry the junction of every diffusion through ad, as, pd and
ps, including the two that swing with gate_n and gate_p. The pfet's n-well
sits at vbat and has its own junction card to vss with the kit's n-well js
and jsw. The references are ideal, so these runs do not count the bias
current that a real reference would draw.

Running it
----------

A clamp moves its gate's DC level, so the gate hold of the pce bench would
fight it. Every clamp run therefore uses the reference bench
(bench/reference.sp, the pce bench without the hold, cycle count as a
parameter), whose stress pairs read the real gate nets. Stress is taken
over the whole run from RF turn-on. The bench's 2 mV gate test fails here
by design, so the figures are its free_gate lines, which it prints whether
the gates pass or not. A figure counts only where the cell current drifts
less than 0.5% between the last two 100-cycle windows and the run spans
five gate time constants.

You run both variants by::

   make stress-attempts STRESS_JOBS=2 ATTEMPTS="gate_clamps gate_clamps_at_limit"

study/stress_attempts.py first runs each free-gate point for 2,000 cycles
and fits the settling trace of the reference bench (each gate's 100-cycle
mean every 100 cycles) with one exponential per gate. Where a gate still
moves by 1 mV or more over the later half of the run, the fit uses that
half, which holds the slowest decay. It then runs each point for five time
constants plus 300 cycles, rounded up to 500, and keeps the 2,000-cycle run
where that is already long enough. The stress point of the first variant,
for example, ran::

   signoff sim study/harvester.toml reference --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --at cycles=2000 --samples 0 -j 1 --out build/runs/stress_2000

On the revised core that command made the eight 2,000-cycle runs, 160 to
332 s of one core each, 33 minutes of core time and 17 minutes of wall
time, and then stopped, because the fit found no decay within 2,000 cycles
at three points. The longer runs were not made, so no clamp figure on the
revised core counts. The fit gave these time constants:

.. list-table:: Gate time constants, revised core
   :header-rows: 1

   * - Point
     - Tap ratios
     - Cycles needed
     - At the limit
     - Cycles needed
   * - ss_cold, 5 dBm, 1.5 V
     - 389 cycles
     - 2,500
     - 537 cycles
     - 3,000
   * - tt, 0 dBm, 1.2 V
     - 575 cycles
     - 3,500
     - no decay found
     - unknown
   * - tt, -8 dBm, 1.2 V
     - no decay found
     - unknown
     - 912 cycles
     - 5,000
   * - ss_cold, -8 dBm, 1.2 V
     - 794 cycles
     - 4,500
     - no decay found
     - unknown

To finish the attempt you must run the three unknown points longer than
2,000 cycles (the target stops on them as it stands) and then every point
for the cycles above. At the run times seen here that is at least 70
minutes of one core.

The unpatched figures come from the held pce bench, from the run of
``make stress-attempts STRESS_JOBS=2`` with every held attempt recorded in
doc/stress/less_gate_gain.rst. No free-gate run of the unpatched revised
core was made here.

Results
-------

The clamp columns are the free_gate figures at the end of the 2,000-cycle
estimate runs. The gates had not settled there (see the drift row and the
time constants above), so these are no more than the direction of each
change, and none of them counts as the attempt's result.

.. list-table:: Revised core, extracted, clamps after 2,000 cycles (not settled)
   :header-rows: 1

   * - Figure
     - Point
     - Unpatched, held
     - Clamps, tap ratios
     - Clamps at the limit
   * - Stress
     - ss_cold, 5 dBm, 1.5 V
     - 2.442 V (M2 gate to vbat)
     - 2.170 V (M2 gate to mid)
     - 1.987 V (M1 gate to vss)
   * - M1 gate to vss
     - ss_cold, 5 dBm, 1.5 V
     - 2.330 V
     - 1.860 V
     - 1.987 V
   * - M2 gate to vbat
     - ss_cold, 5 dBm, 1.5 V
     - 2.442 V
     - 2.167 V
     - 1.881 V
   * - Net charge
     - ss_cold, 5 dBm, 1.5 V
     - 999 uA
     - -1455 uA
     - -407 uA
   * - PCE
     - tt, 0 dBm, 1.2 V
     - 53.38%
     - -1.14%
     - 30.86%
   * - Net charge
     - tt, -8 dBm, 1.2 V
     - 9.05 uA
     - 2.29 uA
     - 11.56 uA
   * - Net charge
     - ss_cold, -8 dBm, 1.2 V
     - 4.41 uA
     - 3.22 uA
     - 1.41 uA

.. list-table:: Cell current drift over the last 100-cycle windows, clamp runs
   :header-rows: 1

   * - Point
     - Tap ratios
     - At the limit
   * - ss_cold, 5 dBm, 1.5 V
     - 0.06%
     - 0.39%
   * - tt, 0 dBm, 1.2 V
     - 2.07%
     - 0.19%
   * - tt, -8 dBm, 1.2 V
     - 1.12%
     - 0.19%
   * - ss_cold, -8 dBm, 1.2 V
     - 0.55%
     - 0.12%

The clamps move the gate means away from their taps at every point, gate_n
up and gate_p down. At cycle 2,000 they read:

.. list-table::
   :header-rows: 1

   * - Point
     - Tap ratios, gate_n / gate_p
     - At the limit, gate_n / gate_p
   * - ss_cold, 5 dBm, 1.5 V
     - +897 / -829 mV
     - +662 / -648 mV
   * - tt, 0 dBm, 1.2 V
     - +477 / -415 mV
     - +357 / -282 mV
   * - tt, -8 dBm, 1.2 V
     - +292 / -158 mV
     - +192 / -67 mV
   * - ss_cold, -8 dBm, 1.2 V
     - +274 / -98 mV
     - +168 / -21 mV

What broke
----------

Both variants over-compensate, as on the first release's core. With gate_n's
mean 0.7 to 0.9 V above its tap and gate_p's 0.6 to 0.8 V below at 5 dBm,
each device still conducts in part of the half-cycle in which it should
block, so the cell discharges at 5 dBm (by 1.46 and 0.41 mA after 2,000
cycles). PCE at tt, 0 dBm falls to -1.1% with the references at the taps
and to 31% at the limit. Stress at 5 dBm falls to 2.17 V at the taps, now
set by M2's gate to mid pair, and to 1.987 V at the limit, with M1's gate
to vss pair held at the limit by its clamp as intended. That figure is
still above 1.98 V, it comes from a run whose gates had not settled, and it
costs the cell its charge at the same point.

Note that the clamps act even at -8 dBm, where no pair is near 1.98 V. The
divider and feed hold each gate's DC through a high resistance, so a mean
clamp current of nanoamps moves a gate mean by tenths of a volt. The
-8 dBm figures are the least settled (a drift of up to 1.1% and gate means
still moving at cycle 2,000), so their sign against the unpatched charge
is not known from these runs.

The clamps were not entered in the behavioural model, which fixes each
gate's mean at its tap, so model_agreement was not run with them.

First release's core
--------------------

These figures belong to the first release's core (commit 30ad12d and
earlier: L1 of 31 nH, L2 of 29 nH, M1 of 360/0.35 um in 36 fingers, M2 of
60/0.25 um in 6 fingers, CBN and CBP of 22 x 22 um, taps about 1.5% apart)
and do not apply to the revised core. The references sat at that core's
tap ratios, 0.5077 and 0.4923 of vbias, and at 0.38 and 0.6 for the second
variant. They came from
``make stress-attempts ATTEMPTS="unpatched gate_clamps gate_clamps_at_limit"``
on that core, twelve free-gate runs (eight of 2,000 cycles and four of 2,500
and 3,000 cycles, each spanning five time constants) of 135 to 276 s each,
39 minutes of one core in all. Every longer run ended within 1.3 mV of the
gate means of its 2,000-cycle estimate, and its net charge within 0.8 uA.
The unpatched column came from the held pce bench, which read within 0.06
points of a 40,000-cycle free-gate run at ss_cold, -8 dBm on that core
(doc/studies.rst, Long reference runs).

.. list-table:: First release's core, extracted, settled
   :header-rows: 1

   * - Figure
     - Point
     - Unpatched, held
     - Clamps, tap ratios
     - Clamps at the limit
   * - Stress
     - ss_cold, 5 dBm, 1.5 V
     - 2.637 V (M2 gate to vbat)
     - 2.749 V (M2 gate to mid)
     - 2.533 V (M2 gate to mid)
   * - M1 gate to vss
     - ss_cold, 5 dBm, 1.5 V
     - 2.455 V
     - 1.898 V
     - 1.986 V
   * - Net charge
     - ss_cold, 5 dBm, 1.5 V
     - 1054 uA
     - -2250 uA
     - -1245 uA
   * - PCE
     - tt, 0 dBm, 1.2 V
     - 57.35%
     - -31.32%
     - 4.36%
   * - Net charge
     - tt, -8 dBm, 1.2 V
     - 17.95 uA
     - -63.39 uA
     - 10.71 uA
   * - Net charge
     - ss_cold, -8 dBm, 1.2 V
     - 12.64 uA
     - 12.50 uA
     - 13.50 uA

There the stress at 5 dBm moved to M2's gate to mid pair rather than
falling. A clamp that moves a gate's DC level cannot bring that gate's pair
with a fixed rail below the gate's own amplitude.

Earlier variants not rerun
--------------------------

Three studies on the schematic of the first cut, at ss_cold, 5 dBm, 1.5 V,
kept no decks, and none of their variants was rerun for this record. The two
variants above are new ones of the first kind. The figures below are quoted
as doc/design_failures.rst (Device stress at 5 dBm) recorded them then.

.. list-table::
   :header-rows: 1

   * - Study
     - Variants
     - Recorded best stress
     - Recorded failure
   * - DC-restoring clamps on both gates, thick-oxide clamp devices with
       their gates at the divider taps
     - 14
     - 2.00 V over the whole run, 1.86 V settled
     - The clamps lag the 100-cycle RF ramp. In steady state they
       over-compensate, so the net charge turns negative, or PCE at tt,
       0 dBm falls by 10 points.
   * - M2 as a thick-oxide native NMOS (nfet_03v3_nvt or nfet_05v0_nvt),
       M1's gate fed from rf
     - 20
     - 2.03 V (M1 drain to source)
     - The 3.3 V native drains 0.5 to 340 uA with RF off. The 5 V native is
       too weak, and mid goes 0.8 V above vbat.
   * - Symmetric gate limiters (anti-parallel PMOS clamps from each gate to
       its bypassed tap, with switched wells), an rf shunt, and both
     - 13
     - 1.83 V, with no net charge
     - A gate clamp loads rf through the low source impedance of the L2
       branch, so rf collapses (S11 -2 to -4 dB, no net charge). The rf
       shunt alone leaves 2.33 to 2.45 V. The closest variant that still
       charged the cell and held the RF-off drain read 2.09 V, at a cost of
       10 points at 0 dBm.
