Rectifier core layout
=====================

The drawn rectifier core is 165.5 um wide and 159.1 um tall (26,339 um2).
The resistor divider and the gate feeds fill the upper two thirds, and the
transistors and MIM capacitors sit in a band below them. The script
``layout/rectifier_core.tcl`` draws the whole cell in Magic from the kit's
device generators and its ring and via helpers. Every design-rule value it
uses comes from Magic's rule queries, from the tech file or from a
generator's own parameters, and the device sizes are Tcl variables at the top of the script,
equal to the schematic's.

.. image:: layout.png
   :width: 60%

Size
----

The resistor array sets the core's width. Its 198 segments of 100 um
(RA, RB and RC 15.8 mm, RGN and RGP 1.8 mm each, and four dummies) sit at
the least res_high_po_0p35 pitch of 0.83 um, 164.3 um in all, and the core
adds its substrate ring around them. The segment length and the band of
transistors and MIM capacitors below the array set the height.

The core therefore overruns the area budget of 150 x 150 um (22,500 um2) by
17 %, and the width alone by 15.5 um. The divider grew from 13.0 to 15.8 mm
for the wider tap separation of the revised drive, because its length sets
the bias current at a 1.5 V cell (105 nA at ff_hot) inside the RF-off drain
aim. Folding the array into more, shorter rows trades width for height and
leaves the area unchanged. Only a higher sheet resistance would shrink it,
and res_xhigh_po is not usable in these simulations (design_failures.rst,
Gate feed sections in res_xhigh_po). The overrun stands as recorded.

Floorplan
---------

The band holds, from left to right, the gate_n feed sections, CBN with M2
above it, CR, CBP with M1 above it, and the gate_p feed sections. A grf rail
on met2 runs along the bottom edge under CBN and CBP. A routing channel
between the band and the resistor array carries vbias, tapn and the two gate
wires. No MIM and no rf, grf or gate wire lies over the resistor array,
because their swing would couple onto the poly lines.

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn as
   * - M1
     - pfet_01v8_lvt, 45 fingers of 10 um, L 0.48 um, in its n-well at mid
   * - M2
     - nfet_01v8_lvt, 9 fingers of 10 um, L 0.25 um, in an isolated p-well
       at mid over a deep n-well at vbat
   * - CR
     - 2 x 2 MIM units of 19.425 um
   * - CBP, CBN
     - one MIM each, 28 x 28 um (CBP) and 18 x 18 um (CBN)
   * - RA, RB, RC, RGN, RGP
     - 198 segments of 100 um of res_high_po_0p35 in one array
   * - gate-end feed sections
     - two arrays of 20 contacted segments of 10 um

Pins
----

Every pin is a label on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Where
   * - rf
     - met3
     - CR bottom plates, at the bottom edge
   * - grf
     - met2
     - rail along the bottom edge, joined to the CBP and CBN bottom plates
   * - gate_p, gate_n
     - met2
     - gate wires in the channel above each transistor
   * - mid
     - met2
     - wire from the CR top plates to the M1 sources
   * - vbat
     - met2
     - M2 drain bar at the deep n-well tap ring
   * - vbias
     - met1
     - wire from the first RA segment into the channel
   * - vss
     - met1
     - resistor array tap ring, left side

Divider and feeds
-----------------

RA and RC are 72 segments each, interleaved in A C C A units along the
array. RB takes 14 segments, and RGN and RGP take 18 each at the two ends of
the array. Two dummy segments at each end have both contacts tied to the
array's substrate ring at vss. Neighbouring segments in a chain are joined on
met1 in their contact heads, and a chain that skips over other segments hops
on met2. The last RA segment sits just after RB, so that tapn and tapp each
reach their three resistors on short straps.

The 200 um at the gate end of each feed is drawn as 20 separately contacted
segments of 10 um. They are joined on li with no vias, which keeps the
extracted wiring capacitance of each section node to 0.7 to 0.8 fF, against
the 0.35 fF that the resistor model itself puts there. One lumped resistor
would hide the RF loss of that line.

Under a linear gradient in sheet resistance, R(x) = R0 (1 + g x) along the
array, each segment at x_k contributes r (1 + g x_k), so::

    RA - RC = r g (sum of x over RA segments - sum of x over RC segments).

In an A C C A unit the RA positions (0 and 3 pitches) and the RC positions
(1 and 2) have equal sums, so whole units cancel. Only the last RA segment,
drawn two pitches (p = 0.83 um) to the right of its place in the pattern,
leaves a residue::

    (RA - RC) / RA = 2 g p / 72 = g p / 36.

Because RB is small against RA, both taps then move together by::

    dV = -vbias (RA - RC) / (4 RA) = -vbias g p / 144,

which is 0.1 uV for g = 1 % per mm and vbias = 1.5 V. The tap separation,
vbias RB / (RA + RB + RC) or about 133 mV at 1.5 V, changes by the fraction
g d, where d = 59 um is the distance from RB's centre to the centre of the
array, so by 79 uV.
A gradient across the array (along the segments) does not enter at all,
because every segment spans the same height. For comparison, RA and RC drawn
side by side would move both taps by vbias g (59 um) / 4, about 0.2 mV.

Capacitors
----------

Magic draws one MIM up to 30 x 30 um, so CR is an array of four units. The
kit's MIM model gives 2 fF/um2 on (W + 0.15)(L + 0.15), and four units of
19.425 um give exactly the capacitance of one 39 x 39 um capacitor. LVS
compares MIM plate areas W L, where the four units are 0.8 % short of
39 x 39 um, inside the 1 % tolerance.

The met3 bottom plates are on rf (CR) and grf (CBP, CBN), where the match
absorbs their capacitance to the substrate, and the met4 top plates are on
mid and the gates. LVS tells the plates apart, so the schematic must give
mid, gate_p and gate_n as the first (top plate) terminal of CR, CBP and CBN.

Wells
-----

M1's n-well is tied to mid through the generator's n-tap ring, and M2's
p-well is tied to mid through its p-tap ring. The deep n-well under M2 has
an n-well frame with an n-tap ring at vbat. Each transistor sits inside a
substrate tap ring at vss, and each resistor array inside the generator's
substrate ring at vss.

At high input power mid goes up to 0.7 V below vss and M1's n-well injects
electrons into the substrate. An n-well collector ring at vss surrounds M1's
substrate ring at the least n-well spacing (1.27 um) from M1's n-well, so
that the substrate current it collects comes from vss rather than the cell.
CR sits between the two transistors, so the deep n-well lies 52.3 um from the
collector ring, against the least 4.5 um.

The drawn areas and perimeters, for the junction cards in
``spice/harvester.spice``, are:

.. list-table::
   :header-rows: 1

   * - Well
     - Net over net
     - Area (um2)
     - Perimeter (um)
   * - M1 n-well
     - mid over vss
     - 442.7
     - 97.0
   * - M2 p-well, inside the deep n-well's frame
     - mid over vbat
     - 83.9
     - 38.3
   * - deep n-well as drawn
     - vbat over vss
     - 127.6
     - 46.5
   * - deep n-well with its n-well frame
     - vbat over vss
     - 146.9
     - 49.7

Extraction
----------

Extraction is capacitance only. Magic's tech file carries the well
capacitance as an area term of 120 aF/um2 (n-well and deep n-well to the
substrate, p-well to the deep n-well), with no perimeter term and no bias
dependence, so the junction cards need no capacitance of their own. The
extracted core carries about 92 fF from mid to vss (53 fF of it M1's
n-well), 22 fF from mid to vbat and 21 fF from vbat to vss.

Note that Magic also counts met4 over met3 inside each MIM (84 aF/um2),
where the top plate shields it in silicon. That adds 141 fF from mid to rf,
70 fF from gate_p to grf and 30 fF from gate_n to grf, in parallel with CR,
CBP and CBN (about 4 % of each). On the first release's core, taking these three capacitors out of
the extracted netlist raised PCE at tt, 0 dBm by 0.1 point. That was not
rerun on the revised core.

The source and drain metal of both transistors covers only the half of each
finger where the via bars land, which keeps the sidewall capacitance between
neighbouring source and drain strips out of mid.

Results
-------

The layout of the present design (M1 450/0.48 um) reads 0 Magic DRC errors
when ``make layout`` draws it, and signoff's extraction matched it to the
schematic (``signoff extract signoff/harvester.toml rectifier_core``). Its
extracted PCE at 0 dBm into a 1.2 V cell, with L1 of 30.5 nH, is 53.4 %
(-9.9 dB) at tt, 50.2 % (-9.5 dB) at ss_cold and 52.7 % (-8.8 dB) at ff_hot
(``make sweep``). The first release's core, with L1 of 31 nH, read the
following in its CI run (``signoff run signoff/rectifier_core.toml`` and
``signoff run signoff/harvester.toml``). The PCE rows use the pce bench
(``bench/pce.sp``) at 0 dBm into a 1.2 V cell.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic full rules
     - 0 errors
   * - LVS
     - matched
   * - PCE (S11), extracted, tt
     - 57.4 % (-12.9 dB)
   * - PCE (S11), extracted, ss_cold
     - 55.8 % (-13.7 dB)
   * - PCE (S11), extracted, ff_hot
     - 55.5 % (-10.8 dB)
   * - PCE (S11), schematic, tt
     - 53.3 % (-10.3 dB)
   * - one extracted pce run at tt, one core
     - 88 s and 101 s in two runs on an idle machine, 74 to 134 s while
       other runs shared it (the schematic run takes 15 s)
   * - planted layout fault
     - caught by LVS

With L1 of 38 nH, sized on the schematic with estimated wire loads, the
extracted core first read 45.7 % (-6.3 dB) at tt. The extraction finds more
capacitance on mid and the gates than those estimates, so L1 was sized again
on the extracted core (design_failures.rst, Match detuned by the extracted
core).

Making and checking the layout
------------------------------

You make, check and simulate the layout with these commands, run from the
project's root:

.. code-block:: sh

   make layout                      # writes build/rectifier_core.gds
   make layout-png                  # redraws doc/layout.png
   signoff run signoff/rectifier_core.toml --only drc,lvs
   signoff extract signoff/rectifier_core.toml rectifier_core
   signoff sim signoff/rectifier_core.toml pce --corner tt --at pin_dbm=0 --at vdd=1.2 --samples 0

``make layout`` fails if Magic's full rules find an error, and its log
(``build/layout.log``) lists them. The planted layout fault
(``tests/faults/tapn_tapp_short.patch``) draws the tapp strap to the wrong RB
segment, and LVS catches it.
