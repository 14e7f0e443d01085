lucidrectifier datasheet
========================

lucidrectifier is the RF power input of a sensor tag chip on SKY130. It
takes 915 MHz power from a 50 ohm port and charges a 1.2 to 1.5 V
rechargeable cell through a single-stage Dickson doubler. A second board coil
(L2) and two on-chip MIM DC blocks drive the rectifier gates with an
amplified, in-phase copy of the RF input, which lowers each device's
threshold while it conducts and raises it while it blocks. A high-resistance
poly divider from the cell sets the gates' DC levels, and a lumped L-match
(board coil L1, on-chip MIM C1) transforms 50 ohm up to the rectifier's input
resistance. The technique is that of Karami and Moez, "A Highly-Efficient RF
Energy Harvester Using Passively-Produced Adaptive Threshold Voltage
Compensation" (Sections III to V).

At 0 dBm into a 1.2 V cell it converts 55.5 to 57.4% of the available power
at every corner, with its core drawn and extracted (CI signoff run).

Block diagram
-------------

::

   50 ohm port     board              |                 chip
    (~)--[50R]--+--[ L1 ]--+----------+-- rf --+--[C1]-- vss
                |          |          |        +--[CR]-- mid --+-- M1 pfet_01v8_lvt -- vss
                |          +--[ L2 ]--+-- grf -+--[CBP]-- gate_p
                |                     |        +--[CBN]-- gate_n -- M2 nfet_01v8_lvt -- vbat
                |                     |  vbias --[RA]-- tapn --[RB]-- tapp --[RC]-- vss
                |                     |  tapn --[RGN]-- gate_n    tapp --[RGP]-- gate_p
                                      |  bodies of M1 and M2 at mid, M2 in a deep n-well at vbat

When rf swings low, M1 conducts from vss and charges the pump capacitor CR.
When it swings high, M2 conducts from mid into the cell. Each gate swings in
phase with rf, 1.3 (gate_p) and 1.5 (gate_n) times as far at tt, 0 dBm, about
the divider taps tapp (0.59 V) and tapn (0.61 V) at a 1.2 V cell (``make
pins``, extracted).

Using the IP
------------

You place the drawn core (rectifier_core, 142 x 156 um) between two analog
pads without ESD diodes, rf and grf, because both swing below vss. L1 runs on
the board from the 50 ohm port to rf, and L2 from rf to grf. Tie vbias to vbat
and the cell across vbat and vss. The IP needs no clock, enable or reference.
It charges whenever the available power is above its sensitivity, and it
draws under 320 nA from the cell when RF is off. Below its sensitivity it
draws more (see RF off and weak RF). Keep the input under the safe
input power below, or accept more than 1.98 V across the rectifier devices.

.. list-table:: External parts
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - L1
     - 31 nH, Q of 50 at 915 MHz
     - from the port to rf; sized on the extracted core
   * - L2
     - 29 nH, Q of 50 at 915 MHz
     - from rf to grf; keeps the gate branch below resonance
   * - Pads
     - analog, no ESD diode, about 0.2 pF each
     - rf and grf; the benches load each with 0.2 pF
   * - Cell
     - 1.2 to 1.5 V rechargeable
     - across vbat and vss

Pins
----

Min and Max are the extremes over whole pce runs, RF turn-on included, at 0
and 5 dBm, with 1.2 and 1.5 V cells, at tt, ss_cold and ff_hot (``make pins``,
extracted core), rounded outward. Typ is the DC level, and for a swinging pin
its amplitude (half of peak to peak) at tt, 0 dBm, 1.2 V from the same runs.
mid's DC level was not printed, so its Typ is its range.

.. list-table::
   :header-rows: 1

   * - Pin
     - Of
     - Direction
     - Min (V)
     - Typ (V)
     - Max (V)
     - Function
   * - port
     - harvester
     - input
     - -0.80
     - 0, 0.35 amplitude
     - 0.81
     - 50 ohm side of L1
   * - vbat
     - harvester, core
     - inout
     - 1.20
     - 1.2
     - 1.50
     - cell positive terminal, rectifier output, deep n-well
   * - vbias
     - harvester, core
     - input
     - 1.20
     - 1.2
     - 1.50
     - top of the gate divider, tied to vbat in use
   * - vss
     - harvester, core
     - ground
     - 0
     - 0
     - 0
     - cell negative terminal and substrate
   * - rf
     - core, pad
     - input
     - -1.28
     - 0, 0.98 amplitude
     - 1.29
     - RF after the match, coupled to mid by CR
   * - grf
     - core, pad
     - input
     - -2.01
     - 0, 1.53 amplitude
     - 2.15
     - gate drive from L2, coupled to the gates by CBP and CBN
   * - gate_p
     - core
     - inout
     - -0.91
     - 0.59, 1.30 amplitude
     - 2.46
     - M1 gate, DC from tapp
   * - gate_n
     - core
     - inout
     - -1.14
     - 0.61, 1.45 amplitude
     - 2.75
     - M2 gate, DC from tapn
   * - mid
     - core
     - inout
     - -0.70
     - -0.37 to 1.63
     - 2.08
     - rectifier middle node and both bodies

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Max
     - Note
   * - Carrier frequency
     - 915 MHz
     - 915 MHz
     - the match and L2 are sized for it
   * - Source impedance
     - 50 ohm
     - 50 ohm
     -
   * - Available input power
     - -10 dBm
     - 5 dBm
     - the cell charges from between -10 and -7.5 dBm; see Safe input
       power for the stress rating
   * - Cell voltage
     - 1.2 V
     - 1.5 V
     -
   * - Temperature
     - 0 C
     - 70 C
     -

The corners of sign-off are tt (typical, 1.2 V, 27 C), ss_cold (slow
transistors, high poly and MIM, 1.2 V, 0 C) and ff_hot (fast transistors,
low poly and MIM, 1.5 V, 70 C). A row that names its own cell voltage runs
at that voltage at every corner.

Results
-------

Every figure below is from the extracted core with the schematic match and
coils. The rows come from ``signoff run signoff/harvester.toml`` and
``signoff run signoff/rectifier_core.toml`` in CI (spec/table.md), and the
model figures from the model bench of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - PCE, 0 dBm, 1.2 V
     - 40% or more
     - 57.4%
     - 55.8%
     - 55.5%
     - extracted, CI
   * - PCE, 0 dBm, 1.2 V, 8 mismatch samples
     - 40% or more
     - 57.3 to 57.4%
     -
     -
     - extracted, CI
   * - PCE over the diode-tied rectifier, 0 dBm, 1.2 V
     - 10 points or more
     - 48.9 points
     -
     -
     - extracted, CI
   * - Net charge, -8 dBm, 1.2 V
     - above 0
     - 17.9 uA
     - 12.6 uA
     - 22.6 uA
     - extracted, CI
   * - Net charge, 0 and 5 dBm, 1.2 and 1.5 V, least
     - above 0
     - 419 uA
     - 412 uA
     - 398 uA
     - extracted, CI
   * - S11, 0 dBm, 1.2 V
     - -8 dB or less at tt, -6 dB at every corner
     - -12.9 dB
     - -13.7 dB
     - -10.8 dB
     - extracted, CI
   * - S11, 0 dBm, 1.5 V
     - -6 dB or less
     - -15.7 dB
     - -16.9 dB
     - -12.2 dB
     - extracted, CI
   * - Cell drain, RF off, 1.5 V
     - 500 nA or less at ff_hot
     -
     -
     - 318 nA
     - extracted, CI
   * - Bias current, 1.5 V
     - 200 nA or less at tt
     - 115 nA
     -
     -
     - extracted, CI
   * - Largest voltage across a device, 5 dBm, 1.5 V
     - 1.98 V or less
     - 2.59 V
     - 2.64 V
     - 2.58 V
     - extracted, CI; out of reach, see Open items
   * - Model PCE against the transistors, -10 to 5 dBm, 1.2 V, largest error
     - 5 points or less
     - 0.98 points
     - 1.28 points
     -
     - model and extracted, CI
   * - PCE, 0 dBm, 1.2 V, drawn core alone
     - 40% or more
     - 57.4%
     - 55.8%
     - 55.5%
     - extracted, CI (rectifier_core configuration, DRC and LVS clean)

The stretch figure, 50% at tt and 0 dBm, reads 57.4%.

Efficiency and match against input power
----------------------------------------

The curves come from ``make sweep``, which runs the pce bench on the
extracted core from -20 to 5 dBm in 2.5 dB steps, with 1 dB steps from
-9 dBm up to the sensitivity, at every corner and both cells
(doc/sweep.csv), and the model alone on the 2.5 dB grid
(doc/model_sweep.csv). ``make datasheet`` draws the plots from those files.
The table below gives the grid from -10 dBm up.

.. image:: pce_vs_power.png

.. image:: s11_vs_power.png

.. list-table:: PCE (%) against available input power, extracted core, make sweep
   :header-rows: 1

   * - Cell, corner
     - -10
     - -7.5
     - -5
     - -2.5
     - 0
     - 2.5
     - 5 dBm
   * - 1.2 V, tt
     - 0.0
     - 21.1
     - 49.7
     - 59.2
     - 57.4
     - 50.7
     - 42.7
   * - 1.2 V, ss_cold
     - 0.0
     - 16.5
     - 45.4
     - 56.2
     - 55.8
     - 50.4
     - 42.9
   * - 1.2 V, ff_hot
     - -0.4
     - 24.5
     - 51.4
     - 58.8
     - 55.5
     - 48.4
     - 40.1
   * - 1.5 V, tt
     - -1.0
     - 4.3
     - 42.3
     - 60.8
     - 62.9
     - 57.6
     - 49.4
   * - 1.5 V, ss_cold
     - -0.3
     - 2.4
     - 38.0
     - 57.9
     - 61.8
     - 57.7
     - 50.0
   * - 1.5 V, ff_hot
     - -7.9
     - 5.4
     - 43.2
     - 58.8
     - 59.7
     - 54.1
     - 45.8

The match is sized for 0 dBm, so S11 is best from -2.5 to 0 dBm (-11 to
-20 dB) and falls to about -6 dB at 5 dBm and -2.5 dB at -10 dBm. At -10 dBm
the model puts rf at 0.65 V, so mid swings 1.3 V peak to peak, hardly more
than a 1.2 V cell. The rectifier then draws little and most of the power is
reflected.

Loss split
----------

The behavioural model (doc/model.rst) splits the available power into PCE
and its losses. Its figures are the model's, with device and network
parameters from block simulations of the extracted core at the same corner.

.. image:: loss_split.png

At tt, 0 dBm, 1.2 V the model gives 56.9% PCE, 29.0 points of conduction
loss in M1 and M2, 2.7 points of reflection, 5.7 points in L1, 5.2 points in
the gate path (2.1 of them in L2, the rest in the gate feeds and gates),
0.4 points of harmonics out of the port and under 0.1 points of reverse
leakage and bias. At -7.5 dBm the split turns over: 37 points are reflected
and 16 and 18 points go to L1 and the gate path, because the rectifier's
input resistance rises while it barely conducts.

An energy balance of every element of the extracted harvester at the same
point (``make loss-split``, doc/studies.rst) finds 25.5 points in M1 and M2,
5.4 points of reflection and 3.0 points in the gate-end feed sections, so
the model's agreement on PCE there hides a device loss that is 3.5 points
too high and a reflection 2.3 points too low (doc/model.rst, Loss split).

Net cell current
----------------

.. image:: cell_current.png

Net charge into the cell, in uA, with the bias drawn from the cell
subtracted (``make sweep``, extracted core). ``make datasheet`` writes this
table from doc/sweep.csv.

.. begin net current table, written by study/datasheet_plots.py from doc/sweep.csv

.. list-table::
   :header-rows: 1

   * - Cell, corner
     - -20
     - -17.5
     - -15
     - -12.5
     - -10
     - -7.5
     - -5
     - -2.5
     - 0
     - 2.5
     - 5 dBm
   * - 1.2 V, tt
     - -0.08
     - -0.09
     - -0.10
     - -0.14
     - -0.02
     - 19.2
     - 111
     - 251
     - 445
     - 714
     - 1074
   * - 1.2 V, ss_cold
     - -0.07
     - -0.07
     - -0.07
     - -0.07
     - -0.08
     - 11.6
     - 93.2
     - 225
     - 418
     - 694
     - 1074
   * - 1.2 V, ff_hot
     - -0.38
     - -0.50
     - -0.74
     - -1.11
     - -0.39
     - 22.3
     - 115
     - 255
     - 439
     - 685
     - 1012
   * - 1.5 V, tt
     - -0.11
     - -0.12
     - -0.14
     - -0.21
     - -0.44
     - 1.78
     - 72.2
     - 205
     - 390
     - 646
     - 986
   * - 1.5 V, ss_cold
     - -0.09
     - -0.09
     - -0.09
     - -0.09
     - -0.12
     - 0.63
     - 58.2
     - 183
     - 370
     - 637
     - 999
   * - 1.5 V, ff_hot
     - -0.56
     - -0.75
     - -1.16
     - -2.16
     - -3.94
     - 1.79
     - 74.3
     - 202
     - 373
     - 603
     - 908

.. end net current table

Note that below its sensitivity the cell discharges at every corner, and
fastest at ff_hot just below the sensitivity (see RF off and weak RF).

RF off and weak RF
------------------

With the source at zero the cell feeds the gate divider and the M2 and M1
stack (idle bench). The drain includes the bias, and the difference is the
stack leakage, which is largest at ff_hot. Below the sensitivity (the lowest
input power from which the cell charges at every higher swept point) the
cell discharges faster than with RF off, because both gates swing about mid
and multiply the stack leakage (doc/design_failures.rst, Drain under weak
RF). The worst drain is the most negative net cell current below the
sensitivity, from -20 dBm up in 2.5 dB steps and in 1 dB steps from -9 dBm
(``make sweep``, doc/weak_rf.csv, extracted core). ``make datasheet``
writes this table from doc/idle.csv and doc/weak_rf.csv.

.. begin drain table, written by study/datasheet_plots.py from doc/idle.csv and doc/weak_rf.csv

.. list-table::
   :header-rows: 1

   * - Corner, cell
     - Drain, RF off
     - Bias
     - Worst drain under weak RF
     - At
     - Sensitivity
   * - tt, 1.2 V
     - 79 nA
     - 76 nA
     - 144 nA
     - -12.5 dBm
     - -9 dBm
   * - tt, 1.5 V
     - 100 nA
     - 94 nA
     - 510 nA
     - -9 dBm
     - -8 dBm
   * - ss_cold, 1.2 V
     - 70 nA
     - 70 nA
     - 81 nA
     - -10 dBm
     - -9 dBm
   * - ss_cold, 1.5 V
     - 87 nA
     - 87 nA
     - 145 nA
     - -9 dBm
     - -7.5 dBm
   * - ff_hot, 1.2 V
     - 254 nA
     - 84 nA
     - 1106 nA
     - -12.5 dBm
     - -9 dBm
   * - ff_hot, 1.5 V
     - 366 nA
     - 105 nA
     - 3937 nA
     - -10 dBm
     - -7.5 dBm

.. end drain table

The worst drain under weak RF is above the RF-off drain at every corner and
cell, and at ff_hot it is several times the 500 nA that the specification
allows with RF off. If the tag spends long times in a weak field, you must
budget the cell's charge for this drain rather than for the RF-off figure.

Device stress
-------------

Largest voltage across each terminal pair of M1 and M2 over a whole pce run,
RF turn-on included (``make sweep``, doc/stress_pairs.csv, extracted core).
The 1.8 V devices are rated for 1.98 V.

.. list-table:: 0 dBm
   :header-rows: 1

   * - Pair (V)
     - tt, 1.2 V
     - ss_cold, 1.2 V
     - ff_hot, 1.2 V
     - tt, 1.5 V
     - ss_cold, 1.5 V
     - ff_hot, 1.5 V
   * - M1 gate to vss
     - 1.96
     - 2.00
     - 1.93
     - 2.27
     - 2.29
     - 2.25
   * - M1 gate to mid
     - 0.57
     - 0.60
     - 0.58
     - 0.62
     - 0.63
     - 0.64
   * - M1 mid to vss
     - 1.63
     - 1.58
     - 1.63
     - 1.86
     - 1.83
     - 1.85
   * - M2 gate to vbat
     - 2.01
     - 2.08
     - 1.96
     - 2.33
     - 2.40
     - 2.29
   * - M2 gate to mid
     - 0.74
     - 0.77
     - 0.77
     - 0.79
     - 0.81
     - 0.84
   * - M2 mid to vbat
     - 1.57
     - 1.66
     - 1.50
     - 1.84
     - 1.91
     - 1.78

.. list-table:: 5 dBm
   :header-rows: 1

   * - Pair (V)
     - tt, 1.2 V
     - ss_cold, 1.2 V
     - ff_hot, 1.2 V
     - tt, 1.5 V
     - ss_cold, 1.5 V
     - ff_hot, 1.5 V
   * - M1 gate to vss
     - 2.12
     - 2.15
     - 2.10
     - 2.44
     - 2.46
     - 2.45
   * - M1 gate to mid
     - 0.78
     - 0.78
     - 0.80
     - 0.83
     - 0.82
     - 0.86
   * - M1 mid to vss
     - 1.81
     - 1.74
     - 1.84
     - 2.05
     - 2.00
     - 2.07
   * - M2 gate to vbat
     - 2.25
     - 2.30
     - 2.23
     - 2.59
     - 2.64
     - 2.58
   * - M2 gate to mid
     - 1.03
     - 1.01
     - 1.08
     - 1.10
     - 1.07
     - 1.16
   * - M2 mid to vbat
     - 1.81
     - 1.90
     - 1.72
     - 2.07
     - 2.15
     - 2.00

The gate-to-mid pairs stay low, because each gate follows mid in phase. The
gate-to-rail pairs set the stress, and M2's gate to vbat is the largest at
every point.

Safe input power
----------------

Above these available input powers some terminal pair of M1 or M2 exceeds
1.98 V (``make safe-power``, extracted core, 0.5 dB steps, doc/studies.rst):

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ss_cold
     - ff_hot
   * - 1.2 V
     - -1 dBm
     - -3.5 dBm
     - 0 dBm
   * - 1.5 V
     - -8 dBm
     - -8.5 dBm
     - -7.5 dBm

Note that the main operating point, 0 dBm into a 1.2 V cell, is above this
rating at tt (2.01 V) and ss_cold (2.08 V), and that with a 1.5 V cell the
rating lies at the sensitivity. The specification's stress row is unmet, so
you must decide whether the tag's reader field and cell voltage keep the
input under this rating, or accept the stress.

Layout
------

.. image:: layout.png

The drawn core (layout/rectifier_core.tcl, ``make layout``) is 142.3 x
156.2 um, 22,196 um2, with zero Magic DRC errors and an LVS match. The poly
divider and feeds fill the resistor array, with RA and RC interleaved. The
MIM capacitors and every rf, grf and gate wire are kept off the array, and an
n-well collector ring at vss separates M1's n-well from M2's deep n-well by
55 um. doc/layout.rst gives the details.

Departures from the 130 nm design
---------------------------------

The reference circuit is a 130 nm design with one shared gate bias. SKY130's
1.8 V devices, their thresholds and their 1.98 V rating forced these changes:

.. list-table::
   :header-rows: 1

   * - Reference
     - This IP
     - Reason
   * - one gate node for both devices, one DC block and one bias
     - a DC block and a divider tap per gate, both fed from L2
     - with one gate, M2's body at vss and M1's n-well at vbat, a 1.5 V cell
       puts 2.0 to 2.2 V across a gate and a body or drain at 5 dBm (hand
       analysis, doc/design_review.rst, R1)
   * - M1's body at vbat, M2's at ground (no triple well)
     - both bodies at mid, M2 in an isolated p-well over a deep n-well at vbat
     - removes the gate-to-body stress and the body effect while a device
       conducts; M1's p+ to n-well current then no longer counts as charge
   * - bias from mid through an RF choke, or one divider tap at 690 mV
     - taps at 0.61 and 0.59 V (1.2 V cell, operating point of the extracted
       core), 1.5% apart, each through its own 2000 um poly feed
     - the tap separation sets the RF-off drain of the M2 and M1 stack,
       which has no body effect with the bodies at mid
   * - 200 um / 130 nm PMOS, 100 um / 130 nm NMOS
     - pfet_01v8_lvt 360 / 0.35 um, nfet_01v8_lvt 60 / 0.25 um
     - the PMOS needs L of 0.35 um or more, and the reference widths at
       SKY130 lengths give 1.2 to 1.7 pF of gate (hand analysis,
       doc/design_review.rst, R5), which the gate branch and the match cannot
       absorb; the low-threshold devices (0.53 and -0.40 V at tt, DC
       simulation of the kit's models at 100 nA per square) keep the -8 dBm
       sensitivity
   * - L2 of 60 nH (Section V)
     - L2 of 29 nH
     - keeps the branch below resonance with SKY130's gate and DC-block
       load, so the gates stay in phase with mid
   * - L-match of 14.2 nH and 2.6 pF for 5 dBm
     - L1 of 31 nH, with the core's own capacitance as the shunt element
     - sized for charge at -8 dBm first, then for S11 at 0 dBm
   * - operation to 5 dBm at either cell
     - a safe input power rating
     - the compensation that the -8 dBm row needs drives the gates past
       1.98 V at high power (doc/design_failures.rst, Device stress at 5 dBm)

Open items
----------

These items stand in signoff/pending, which CI prints:

- Device stress at 5 dBm is out of reach and unmet: 2.64 V against 1.98 V
  (M2 gate to vbat, ss_cold, 1.5 V). The best of the recorded attempts
  reached 2.38 V and lost the -8 dBm charge. Its pending row starts with
  "tool:", because signoff reads each locked out_of_reach record as a file
  path, while the locked records are prose.
- Substrate injection: mid goes up to 0.70 V below vss and 0.64 V above vbat
  at 5 dBm, which forward-biases the well junctions. The collector ring takes
  the injected electrons from vss, but no simulation here models the lateral
  substrate current.

The model reads up to 3.7 points from the transistors at ff_hot, which has
no agreement row (doc/model.rst).
