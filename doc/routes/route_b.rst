Route B: MOS capacitors from the gates to mid
=============================================

Route B gives each gate a swing that is compressed on its device's blocking
side only. A MOS capacitor is placed between each gate and mid, biased so
that it inverts when the gate goes beyond mid in the blocking half-cycle and
stays depleted in the conducting half-cycle. gate_n gets a pfet_01v8_lvt
capacitor (gate terminal on gate_n, diffusions and n-well on well_n) and
gate_p gets an nfet_01v8_lvt capacitor in an isolated p-well over a deep
n-well at vbat (gate terminal on gate_p, diffusions and p-well on well_p).
Each well node follows mid through a MIM block and is shifted from mid's
mean by a bias line of res_high_po from a divider tap, because the kit's
thresholds alone put the onset beyond the excursions that matter.

The route misses its first deciding figure. At ss_cold, -8 dBm, 1.2 V the
cell is discharged by 0.13 uA with either sizing, against the locked row
(above 0 uA) and the 5 uA aim. The route was therefore not run at 5 dBm.

The figures hold for the revised core at M1 L 0.48 um (M1 pfet_01v8_lvt
450/0.48 um in 45 fingers, M2 nfet_01v8_lvt 90/0.25 um in 9 fingers, CBP
28 x 28 um, CBN 18 x 18 um, CR 3 pF, L2 23 nH, L1 30.5 nH), with the design
files at commit 8f882a6. Every harvester figure below comes from the
extracted core (capacitance only) with the route's parts as schematic
elements on its pins. The C(V) figures come from the kit's device models
alone, and figures marked as estimates are worked by hand.

Parts
-----

study/routes/b/route.sp is bench/pins.sp with the parts added on the core's
pins gate_n, gate_p, mid, vbat and vss. Two sizings were run. The strong
one is sized by hand for the stress row, as far as the route can go. The
light one is sized so that neither capacitor inverts within the -8 dBm
excursions, which is the most favourable case for the deciding figure.

.. list-table::
   :header-rows: 1

   * - Part
     - Strong
     - Light
   * - gate_n capacitor, pfet_01v8_lvt, fingers of 5 x 0.5 um
     - 132 fingers, 330 um2
     - 44 fingers, 110 um2
   * - gate_p capacitor, nfet_01v8_lvt, fingers of 5 x 0.5 um
     - 510 fingers, 1,275 um2
     - 170 fingers, 425 um2
   * - MIM blocks from well_n and well_p to mid (4 times the oxide capacitance)
     - 73.9 and 145.3 um a side
     - 42.6 and 83.8 um a side
   * - well_n and well_p bias (share of vbat)
     - 0.95 and 0.24
     - 0.76 and 0.43
   * - bias lines, res_high_po_0p35
     - 1,800 um each
     - 1,800 um each
   * - divider, res_high_po_0p35
     - 20,000 um in three parts
     - 20,000 um in three parts

The fingers are 0.5 um long so that the channel can follow 915 MHz. Note
that the kit's models are quasi-static, so a longer channel would read its
inverted capacitance in simulation and lose it in silicon. Each bias line is
drawn like a gate feed, with its 200 um at the well end in 10 um sections.
The divider draws about 55 nA from the cell, which the net cell charge
includes. Each MIM bottom plate sits on mid with 12 aF/um2 to the
substrate. Each well has a junction card with the kit's area capacitance and
leakage (n-well to substrate, p-well to deep n-well) on an estimated 9 um2
of well per finger.

The bench holds both gates as bench/pce.sp does, and it holds well_n and
well_p the same way. The line and block settle over about 10^5 cycles, and
no DC flows into a well, so each well's steady mean is its operating point.
The holds hide any shift of a gate mean that the capacitors would cause.

C(V) of the capacitors
----------------------

study/routes/b/cv.sp sweeps the gate against the channel side (diffusions
and body tied) at 915 MHz for one 5 x 0.5 um finger at ss, 0 C. The
capacitance in fF/um2 of gate is:

.. list-table::
   :header-rows: 1

   * - Gate to channel side (V)
     - -1.6
     - -1.2
     - -0.8
     - -0.6
     - -0.4
     - -0.2
     - 0
     - 0.2
     - 0.4
     - 0.6
     - 0.8
     - 1.2
     - 1.6
   * - pfet_01v8_lvt
     - 8.06
     - 7.86
     - 6.18
     - 3.17
     - 2.17
     - 2.20
     - 2.41
     - 2.73
     - 3.22
     - 4.04
     - 5.44
     - 7.35
     - 7.90
   * - nfet_01v8_lvt
     - 8.17
     - 7.79
     - 6.89
     - 5.21
     - 3.75
     - 3.10
     - 2.89
     - 3.27
     - 4.86
     - 6.70
     - 7.68
     - 8.16
     - 8.31

Neither type switches off. Its minimum is 26% (pfet) and 34% (nfet) of its
inverted value, and it rises again in accumulation on the other side. The
capacitance is half-way up at -0.73 and +0.76 V for the pfet, and at +0.48
and -0.65 V for the nfet, so the depleted window is 1.50 and 1.12 V wide.
At tt, 27 C (the same deck with the corner changed) the inversion side
comes 0.15 V earlier for the pfet and 0.04 V earlier for the nfet.

The gate-to-mid voltage is the gate-to-channel voltage plus the well's shift
from mid's mean. With mid's mean at 0.632 V (-8 dBm, 1.2 V) and 0.644 V
(5 dBm, 1.5 V), the inversion onsets (half-way points) fall at these
gate-to-mid voltages:

.. list-table::
   :header-rows: 1

   * - Point
     - gate_n, strong
     - gate_p, strong
     - gate_n, light
     - gate_p, light
     - gate_n excursion
     - gate_p excursion
   * - ss_cold, -8 dBm, 1.2 V
     - -0.23 V
     - +0.13 V
     - -0.45 V
     - +0.36 V
     - -0.348 V
     - +0.281 V
   * - ss_cold, 5 dBm, 1.5 V
     - +0.05 V
     - +0.19 V
     - -0.24 V
     - +0.48 V
     - -0.696 V
     - +0.739 V

The excursions are the extremes of gate minus mid over the whole run of the
baseline (base.sp, no route parts). Note that at -8 dBm the blocking
excursions are already half those at 5 dBm, so the onset has little room
between the two points.

Sizing by hand
--------------

The baseline at ss_cold, 5 dBm, 1.5 V reads M2 gate to vbat 2.442 V (gate_n
down to -0.942 V) with mid down to -0.633 V, and M1 gate to vss 2.330 V with
mid up to 1.877 V. With the blocking excursion Xn removed altogether, M2
gate to vbat would still be vbat plus M1's drop, 2.133 V. To reach 1.98 V
gate_n must stay at -0.48 V or above, which is 0.15 V above mid's trough.
gate_n's mean is 0.17 V above mid's mean there (tap 0.816 V, mid 0.644 V),
so a capacitor that held that level would be inverted at the mean and would
flatten M2's drive. M1's pair alone could be met with Xp at 0.10 V or less.
Route B on its own therefore cannot meet the stress row at this point.

The strong sizing takes the route as far as it goes. Each inverted capacitor
is about three times its gate's own capacitance (estimated at 0.9 pF on
gate_n and 3.5 pF on gate_p, from CBN, CBP and the device gates), so the
blocking excursion beyond the onset is cut to about a quarter, and the
onsets at 5 dBm, 1.5 V sit near +0.05 and +0.19 V. The light sizing uses
one times the gate capacitance (a cut to about half) with onsets outside the
-8 dBm excursions.

Runs
----

Each run is one ``signoff sim`` of the extracted core at ss_cold, -8 dBm,
1.2 V unless stated, from the folder named. The capacitor pairs are the
largest gate-to-well voltage of each capacitor over the whole run, which
covers every terminal pair because its other terminals sit on the well.

.. list-table::
   :header-rows: 1

   * - Run
     - Net charge (uA)
     - PCE (%)
     - S11 (dB)
     - Stress (V)
     - rf amplitude (V)
     - Capacitor pairs n / p (V)
   * - base_m8, no route parts
     - 4.41
     - 3.34
     - -2.63
     - 1.652
     - 0.766
     - none
   * - base_p5, no route parts, 5 dBm, 1.5 V
     - 999
     - 47.4
     - -6.13
     - 2.442
     - 1.183
     - none
   * - control_ss_cold_m8, one finger each, light bias
     - 2.41
     - 1.83
     - -2.70
     - 1.633
     - 0.749
     - 0.667 / 0.364
   * - light_ss_cold_m8
     - -0.13
     - -0.10
     - -0.76
     - 0.939
     - 0.121
     - 0.472 / 0.185
   * - strong_ss_cold_m8
     - -0.13
     - -0.10
     - -1.21
     - 0.705
     - 0.218
     - 0.651 / 0.355

Every run passed its drift and gate tests. Each gate and well mean ended
within 0.4 mV of its operating point.

Commands::

   signoff sim study/routes/b/harvester.toml base --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --samples 0 -j 1 --out build/routes/b/base_m8
   signoff sim study/routes/b/harvester.toml base --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --samples 0 -j 1 --out build/routes/b/base_p5
   signoff sim study/routes/b/harvester.toml route --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --samples 0 -j 1 --out build/routes/b/strong_ss_cold_m8
   signoff sim study/routes/b/harvester.toml route --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --at fingers_n=44 --at fingers_p=170 --at share_n=0.76 --at share_p=0.43 --samples 0 -j 1 --out build/routes/b/light_ss_cold_m8
   signoff sim study/routes/b/harvester.toml route --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --at fingers_n=1 --at fingers_p=1 --at share_n=0.76 --at share_p=0.43 --samples 0 -j 1 --out build/routes/b/control_ss_cold_m8
   cd study/routes/b && ngspice -b cv.sp

The strong sizing is the deck's default. Each pce-type run took 74 to 136 s
of one core.

Verdict
-------

Route B misses. Net charge at ss_cold, -8 dBm, 1.2 V falls from 4.41 uA to
-0.13 uA, the cell's own drain, with either sizing, so the locked row
charge_m8dbm is lost and the 5 uA aim is out of reach. Three causes add up:

- The bias lines load mid like two more gate feeds. With one-finger
  capacitors, so that nothing but the lines, blocks and divider is added,
  the charge already falls by 2.0 uA.
- The capacitors never switch off. Their depleted capacitance (0.24 and
  1.25 pF at the operating point for the light sizing, 0.86 and 4.8 pF for
  the strong one, estimated from the C(V) table), the p-well junction
  and the MIM bottom plates load the gates and mid. The L-match and the L2
  branch are detuned, so rf falls from 0.77 V to 0.12 V (light) and 0.22 V
  (strong), and S11 rises to -0.8 and -1.2 dB.
- The compression cannot reach the stress row in any case. By the hand
  bound, M2 gate to vbat stays at 2.13 V or more at ss_cold, 5 dBm, 1.5 V
  even with its blocking excursion removed, because M1's drop alone is
  0.633 V there.

A retune of L1 and L2 around the added capacitance was not run. It could
win back part of the detuning, but neither the line loss nor the hand bound.

Not run
-------

Nothing was run at 5 dBm with the route's parts, and no corner other than
ss_cold was run, because the deciding figure missed. No run freed the
gates, so a shift of the gate means from the capacitors is not measured.
The capacitors were not drawn, and their well areas, bottom plates and
junction cards are estimates.
