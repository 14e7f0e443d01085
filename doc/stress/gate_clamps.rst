Stress attempt: DC-restoring gate clamps
========================================

This attempt bounds the gate pairs at 5 dBm with a DC-restoring clamp on
each gate. A thick-oxide nfet lifts gate_n whenever it falls a threshold
below its reference, which bounds the M2 gate to vbat pair on its low side,
and a thick-oxide pfet pulls gate_p down whenever it rises a threshold above
its own reference, which bounds the M1 gate to vss pair. Each clamp moves its
gate's DC level with the RF, which is how it works.

The runs belong to the design at commit 30ad12d: L1 of 31 nH, L2 of 29 nH,
M1 pfet_01v8_lvt of 360/0.35 um in 36 fingers, M2 nfet_01v8_lvt of
60/0.25 um in 6 fingers, CBN and CBP of 22 x 22 um MIM, and taps about 1.5%
apart near vbias/2. The rectifier core is drawn by layout/rectifier_core.tcl
and simulated extracted (capacitance only). The clamps are schematic parts
outside the drawn core. If the core is revised, the patches must be rebased
and the runs repeated before these figures apply.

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
ratios, 0.5077 and 0.4923 of vbias, as in the earlier clamp study. In the
second (gate_clamps_at_limit, study/stress/gate_clamps_at_limit.patch on top
of the first) they sit at 0.38 and 0.6 of vbias, so that at a 1.5 V cell each
clamp acts only where its pair nears 1.98 V.

The MOS cards carry the junction of every diffusion through ad, as, pd and
ps, including the two that swing with gate_n and gate_p. The pfet's n-well
sits at vbat and has its own junction card to vss with the kit's n-well js
and jsw. The references are ideal, so these runs do not count the bias
current that a real reference would draw.

Running it
----------

A clamp moves its gate's DC level, so the gate hold of the pce bench would
fight it. Every run therefore uses the reference bench (bench/reference.sp,
the pce bench without the hold, cycle count as a parameter), whose stress
pairs read the real gate nets. Stress is taken over the whole run from RF
turn-on. The bench's 2 mV gate test fails here by design, so the figures
are its free_gate lines, which it prints whether the gates pass or not, and
a figure counts only where the cell current drifts less than 0.5% between
the last two 100-cycle windows.

You run both variants and the unpatched design by::

   make stress-attempts ATTEMPTS="unpatched gate_clamps gate_clamps_at_limit"

study/stress_attempts.py first runs each free-gate point for 2,000 cycles
and fits the settling trace of the reference bench (each gate's 100-cycle
mean every 100 cycles) with one exponential per gate. Where a gate still
moves by 1 mV or more over the later half of the run, the fit uses that half,
which holds the slowest decay. It then runs each point for five time
constants plus 300 cycles, rounded up to 500, and keeps the 2,000-cycle run
where that is already long enough. The stress point of the first variant,
for example, ran::

   signoff sim study/harvester.toml reference --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --at cycles=2000 --samples 0 -j 1 --out build/runs/stress_2000

The unpatched figures come from the held pce bench. On this design the held
bench reads within 0.06 points of a 40,000-cycle free-gate run at ss_cold,
-8 dBm (doc/studies.rst, Long reference runs), and no free-gate run of the
unpatched design was repeated here.

.. list-table:: Gate time constants and cycle counts
   :header-rows: 1

   * - Point
     - Tap ratios
     - Cycles run
     - At the limit
     - Cycles run
   * - ss_cold, 5 dBm, 1.5 V
     - 93 cycles
     - 2,000
     - 107 cycles
     - 2,000
   * - tt, 0 dBm, 1.2 V
     - 240 cycles
     - 2,000
     - 309 cycles
     - 2,000
   * - tt, -8 dBm, 1.2 V
     - 457 cycles
     - 3,000
     - 479 cycles
     - 3,000
   * - ss_cold, -8 dBm, 1.2 V
     - 389 cycles
     - 2,500
     - 479 cycles
     - 3,000

The twelve free-gate runs (eight of 2,000 cycles and four longer) took 135
to 276 s each, 39 minutes of one core in all. Every longer run ended within
1.3 mV of the gate means of its 2,000-cycle estimate, and its net charge
within 0.8 uA.

Results
-------

.. list-table::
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

The clamps move the gate means away from their taps at every point, gate_n
up and gate_p down:

.. list-table::
   :header-rows: 1

   * - Point
     - Tap ratios, gate_n / gate_p
     - At the limit, gate_n / gate_p
   * - ss_cold, 5 dBm, 1.5 V
     - +1207 / -914 mV
     - +1032 / -795 mV
   * - tt, 0 dBm, 1.2 V
     - +692 / -498 mV
     - +563 / -395 mV
   * - tt, -8 dBm, 1.2 V
     - +424 / -233 mV
     - +314 / -129 mV
   * - ss_cold, -8 dBm, 1.2 V
     - +383 / -133 mV
     - +304 / -75 mV

What broke
----------

Both variants over-compensate. With gate_n's mean a volt above its tap and
gate_p's 0.8 to 0.9 V below, each device still conducts in part of the
half-cycle in which it should block, so the cell discharges at 5 dBm (by
2.25 and 1.24 mA) and PCE at tt, 0 dBm falls to -31% and 4.4%. The stress at 5 dBm moves to M2's gate to mid pair rather
than falling: 2.749 and 2.533 V, against 2.637 V unpatched. A clamp that
moves a gate's DC level cannot bring that gate's pair with a fixed rail
below the gate's own amplitude. The pin table of README.md gives gate_n
from -1.14 to 2.75 V over the 5 dBm runs of the unpatched design, close to
2 V either side of its mean.

Note that the clamps act even at -8 dBm, where no pair is near 1.98 V. The
divider and feed hold each gate's DC through about 5 Mohm, so a mean clamp
current of tens of nanoamps moves a gate mean by 0.1 to 0.4 V. With the
references at the tap ratios the cell discharges by 63 uA at tt, -8 dBm.
Moved to the limit, the clamps still cost 7 uA of the 17.95 uA at tt, and
add 0.9 uA at ss_cold.

The clamps were not entered in the behavioural model, which fixes each
gate's mean at its tap, so model_agreement was not run with them.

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
