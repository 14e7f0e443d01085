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

At 0 dBm into a 1.2 V cell it converts 50.2 to 53.4% of the available power
at every corner, and no device sees more than 1.946 V there (``make sweep``,
core drawn and extracted). Every figure in this datasheet is from the core
as drawn now (M1 450/0.48 um, M2 90/0.25 um, taps 8.9% of vbias apart,
L1 30.5 nH, L2 23 nH) unless it is marked as the first release's.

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
phase with rf, 1.34 (gate_p) and 1.41 (gate_n) times as far at tt, 0 dBm,
1.2 V, about the divider taps tapp (0.547 V) and tapn (0.653 V), which lie
8.9% of vbias apart (``make pins``, extracted core).

Using the IP
------------

You place the drawn core (rectifier_core, 165.5 x 159.1 um) between two
analog pads without ESD diodes, rf and grf, because both swing below vss. L1
runs on the board from the 50 ohm port to rf, and L2 from rf to grf. Tie
vbias to vbat and the cell across vbat and vss. The IP needs no clock, enable
or reference. It charges whenever the available power is above its
sensitivity, and with RF off it draws at most 366 nA from the cell (ff_hot,
1.5 V). Below its sensitivity it draws more, up to 3.94 uA (see RF off and
weak RF). Keep the input under the safe input power below, or accept more
than 1.98 V across the rectifier devices.

.. list-table:: External parts
   :header-rows: 1

   * - Part
     - Value
     - Note
   * - L1
     - 30.5 nH, Q of 50 at 915 MHz
     - from the port to rf, sized on the extracted core for the charge at
       -8 dBm
   * - L2
     - 23 nH, Q of 50 at 915 MHz
     - from rf to grf, sets the gate gain and keeps the gate branch below
       resonance
   * - Pads
     - analog, no ESD diode, 0.2 pF each
     - rf and grf. This is the load that L1 and L2 are tuned to. A larger
       pad capacitance detunes the match quickly, so another pad needs L1
       and L2 retuned
   * - Cell
     - 1.2 to 1.5 V rechargeable
     - across vbat and vss

Pins
----

Min and Max are the extremes over twelve whole pce runs, RF turn-on and the
gate hold included, at 0 and 5 dBm, with 1.2 and 1.5 V cells, at tt, ss_cold
and ff_hot (``make pins``, extracted core), rounded outward. Every swinging
pin reaches its extremes at 5 dBm, at ss_cold or ff_hot, and inputs below
0 dBm were not run for this table. Typ is the DC level, and for a swinging
pin its amplitude (half of peak to peak) at tt, 0 dBm, 1.2 V from the same
runs. mid's DC level is not printed, so its Typ is its range and amplitude.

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
     - -0.81
     - 0, 0.35 amplitude
     - 0.82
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
     - -1.24
     - 0, 0.95 amplitude
     - 1.16
     - RF after the match, coupled to mid by CR
   * - grf
     - core, pad
     - input
     - -1.94
     - 0, 1.48 amplitude
     - 2.06
     - gate drive from L2, coupled to the gates by CBP and CBN
   * - gate_p
     - core
     - inout
     - -0.92
     - 0.547, 1.27 amplitude
     - 2.36
     - M1 gate, DC from tapp
   * - gate_n
     - core
     - inout
     - -0.95
     - 0.653, 1.34 amplitude
     - 2.59
     - M2 gate, DC from tapn
   * - mid
     - core
     - inout
     - -0.70
     - -0.43 to 1.51, 0.97 amplitude
     - 1.92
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
     - the cell charges from -9 dBm with a 1.2 V cell and from -8 to
       -7.5 dBm with a 1.5 V cell, and Safe input power gives the stress
       rating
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
coils, and the model row also from the model. The Run column names the
command, and the commands are listed under the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - PCE, 0 dBm, 1.2 V
     - 40% or more
     - 53.4%
     - 50.2%
     - 52.7%
     - sweep
   * - PCE, 0 dBm, 1.2 V, 8 mismatch samples
     - 40% or more
     - 53.36 to 53.39%
     -
     -
     - mismatch
   * - PCE over the diode-tied rectifier, 0 dBm, 1.2 V
     - 10 points or more
     - 38.4 points
     -
     -
     - diode
   * - Net charge, -8 dBm, 1.2 V
     - above 0
     - 9.0 uA
     - 4.4 uA
     - 11.8 uA
     - sweep
   * - Net charge, 0 and 5 dBm, 1.2 and 1.5 V, least
     - above 0
     - 390 uA
     - 370 uA
     - 373 uA
     - sweep
   * - S11, 0 dBm, 1.2 V
     - -8 dB or less at tt, -6 dB at every corner
     - -9.9 dB
     - -9.5 dB
     - -8.8 dB
     - sweep
   * - S11, 0 dBm, 1.5 V
     - -6 dB or less
     - -10.9 dB
     - -10.4 dB
     - -9.3 dB
     - sweep
   * - Cell drain, RF off, 1.5 V
     - 500 nA or less at ff_hot
     -
     -
     - 366 nA
     - idle
   * - Bias current, 1.5 V
     - 200 nA or less at tt
     - 94.5 nA
     -
     -
     - idle
   * - Largest voltage across a device, 0 dBm, 1.2 V
     - 1.98 V or less
     - 1.890 V
     - 1.946 V
     - 1.870 V
     - sweep
   * - Largest voltage across a device, 5 dBm, 1.5 V
     - 1.98 V or less
     - 2.378 V
     - 2.442 V
     - 2.353 V
     - sweep, out of reach (see Open items)
   * - Model PCE against the transistors, -10 to 5 dBm, 1.2 V, largest error
     - 5 points or less
     - 3.24 points
     - 4.95 points
     -
     - model
   * - PCE, 0 dBm, 1.2 V, drawn core alone
     - 40% or more
     - no run on the present core
     -
     -
     - signoff/rectifier_core.toml

The runs are:

- sweep: ``make sweep``, the pce bench at every corner and both cells
  (doc/sweep.csv, doc/stress_pairs.csv).
- idle: the RF-off step of ``make sweep`` (doc/idle.csv).
- model: the model step of ``make sweep`` (doc/model_sweep.csv) against
  sweep, and at its worst point ``signoff sim signoff/harvester.toml model
  --corner ss_cold --at pin_dbm=-2.5 --at vdd=1.2``, which reads the same
  4.95 points.
- diode: ``signoff sim signoff/harvester.toml diode --corner tt --at
  pin_dbm=0 --at vdd=1.2``, whose diode-tied rectifier converts 14.97%.

- mismatch: ``signoff sim signoff/harvester.toml pce --corner tt --at
  pin_dbm=0 --at vdd=1.2 --samples 8``.

The drawn core's own configuration (signoff/rectifier_core.toml) passed
DRC, LVS and its pce row in the clean-clone CI run of commit d6239cc, with
50.2 to 53.4% at 0 dBm into a 1.2 V cell over the three corners (extracted),
the same figures as the sweep.

The stretch figure, 50% at tt and 0 dBm, reads 53.4%. The stress row at
0 dBm is the project's own (stress_0dbm in signoff/harvester.toml), and it is
also met at all nine crossings of the ranges, with 1.864 to 1.947 V
(``make crossings``, doc/studies.rst).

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
     - 13.0
     - 42.1
     - 53.5
     - 53.4
     - 48.2
     - 40.8
   * - 1.2 V, ss_cold
     - -0.1
     - 7.8
     - 35.4
     - 48.1
     - 50.2
     - 46.8
     - 40.8
   * - 1.2 V, ff_hot
     - -0.5
     - 15.1
     - 43.6
     - 54.4
     - 52.7
     - 46.2
     - 38.4
   * - 1.5 V, tt
     - -0.7
     - 1.5
     - 34.2
     - 54.6
     - 58.5
     - 54.5
     - 46.8
   * - 1.5 V, ss_cold
     - -0.2
     - 0.5
     - 27.6
     - 48.8
     - 55.5
     - 53.7
     - 47.4
   * - 1.5 V, ff_hot
     - -5.9
     - 1.5
     - 35.2
     - 54.0
     - 55.9
     - 50.9
     - 43.1

The match is sized for the charge at -8 dBm and then for S11 at 0 dBm, so
S11 is best from -2.5 to 0 dBm (-8.8 to -11.3 dB). It falls to -4.8 to
-6.1 dB at 5 dBm and to -2.1 to -2.4 dB at -10 dBm, where the rectifier
barely conducts and its input resistance lies far above the match's, so most
of the power is reflected (``make sweep``).

The model's curves read high above -7.5 dBm, by up to 4.95 points at
ss_cold, -2.5 dBm, 1.2 V, against the 5-point row. There the model reads S11
of -15.2 dB and the transistors -9.8 dB, so the model misses most of the
reflection (doc/model.rst, Agreement).

Loss split
----------

The behavioural model (doc/model.rst) splits the available power into PCE
and its losses. Its figures are the model's, with device and network
parameters from block simulations of the extracted core at the same corner
(model step of ``make sweep``, doc/model_sweep.csv).

.. image:: loss_split.png

At tt, 0 dBm, 1.2 V the model gives 55.9% PCE, 29.1 points of conduction
loss in M1 and M2, 3.6 points of reflection, 6.2 points in L1, 5.0 points in
the gate path (L2, the gate feeds and the gates), 0.2 points of harmonics
out of the port and bias, and under 0.1 points of reverse leakage. At
-7.5 dBm the split turns over, with 42.3 points reflected and 18.9 and
17.4 points in L1 and the gate path, because the rectifier's input
resistance rises while it barely conducts.

An energy balance of every element of the extracted harvester at the same
point (``make loss-split``, doc/studies.rst, Loss split) finds 53.4% PCE,
23.5 points in M1 and M2, 10.3 points of reflection, 7.1 points in L1,
3.0 points in L2 and 2.8 points in the gate-end feed sections. The model's
PCE there, 2.5 points high, therefore carries a device loss 5.7 points too
high and a reflection 6.5 points too low. At ss_cold, -8 dBm, 1.2 V the
same balance finds 54.6 points of reflection and 10.8 points in the gate-end
feed sections, against 3.3% PCE and 1.1 points in M1 and M2.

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
fastest at ff_hot with a 1.5 V cell, by 3.94 uA at -10 dBm (see RF off and
weak RF).

RF off and weak RF
------------------

With the source at zero the cell feeds the gate divider and the M2 and M1
stack (idle bench). The drain includes the bias, and the difference is the
stack leakage, which is largest at ff_hot, 261 nA with a 1.5 V cell. The
taps lie 8.9% of vbias apart to hold the stress at 0 dBm, and that
separation sets the stack leakage. Below the sensitivity (the lowest input
power from which the cell charges at every higher swept point) the cell
discharges faster than with RF off, because both gates swing about mid and
multiply the stack leakage, and near the sensitivity M2 also conducts
backwards from the cell into mid (doc/design_failures.rst, Drain under weak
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
cell, from 1.2 times (ss_cold, 1.2 V) to 10.8 times (ff_hot, 1.5 V). At
ff_hot it is 2.2 and 7.9 times the 500 nA that the specification allows
with RF off, and at tt, 1.5 V it reaches 510 nA. If the tag spends long
times in a weak field, you must budget the cell's charge for this drain
rather than for the RF-off figure.

Device stress
-------------

Largest voltage across each terminal pair of M1 and M2 over a whole pce run,
RF turn-on included, with each gate held at its operating point (``make
sweep``, doc/stress_pairs.csv, extracted core).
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
     - 1.89
     - 1.92
     - 1.87
     - 2.17
     - 2.20
     - 2.16
   * - M1 gate to mid
     - 0.53
     - 0.59
     - 0.52
     - 0.54
     - 0.58
     - 0.55
   * - M1 mid to vss
     - 1.51
     - 1.47
     - 1.54
     - 1.77
     - 1.74
     - 1.78
   * - M2 gate to vbat
     - 1.86
     - 1.95
     - 1.79
     - 2.15
     - 2.23
     - 2.08
   * - M2 gate to mid
     - 0.71
     - 0.77
     - 0.68
     - 0.73
     - 0.78
     - 0.73
   * - M2 mid to vbat
     - 1.63
     - 1.71
     - 1.55
     - 1.87
     - 1.94
     - 1.81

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
     - 2.04
     - 2.04
     - 2.04
     - 2.34
     - 2.33
     - 2.35
   * - M1 gate to mid
     - 0.74
     - 0.74
     - 0.75
     - 0.75
     - 0.74
     - 0.78
   * - M1 mid to vss
     - 1.64
     - 1.60
     - 1.67
     - 1.90
     - 1.88
     - 1.92
   * - M2 gate to vbat
     - 2.08
     - 2.15
     - 2.02
     - 2.38
     - 2.44
     - 2.33
   * - M2 gate to mid
     - 0.95
     - 0.96
     - 0.96
     - 0.99
     - 0.99
     - 1.01
   * - M2 mid to vbat
     - 1.85
     - 1.90
     - 1.77
     - 2.09
     - 2.13
     - 2.03

The gate-to-mid pairs stay low, because each gate follows mid in phase. The
gate-to-rail pairs set the stress. The wide tap separation brings them close
to each other, so M1's gate to vss is the largest pair at tt and ff_hot at
0 dBm, and M2's gate to vbat at ss_cold and at 5 dBm except at ff_hot. At
0 dBm into a 1.2 V cell every pair stays under 1.98 V, with the least margin
at ss_cold (1.946 V). With a 1.5 V cell the gate-to-rail pairs pass 1.98 V
already at 0 dBm. No drive that changes with the RF meets every other row as
well: the four routes read on this core (doc/studies.rst, Routes to the
5 dBm row) each miss at their first deciding figure.

Safe input power
----------------

Above these available input powers some terminal pair of M1 or M2 exceeds
1.98 V (``make safe-power STOP_ABOVE=1 STUDY_JOBS=6``, extracted core,
0.5 dB steps, 75 pce runs, doc/studies.rst). These ratings come from pce
runs whose RF envelope rises over 100 cycles and whose gates are held at
their operating points, which is their settled level. In a turn-on from RF
off the gate means start off their taps and return to them only over the
gate time constants (11,700 and 17,200 cycles at ss_cold with a 1.5 V cell,
doc/design_failures.rst, Gate time constant), and the tt and ff_hot ratings
with a 1.2 V cell then fail.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ss_cold
     - ff_hot
     - Worst
   * - 1.2 V
     - 3 dBm
     - 0.5 dBm
     - 3.5 dBm
     - 0.5 dBm
   * - 1.5 V
     - -6 dBm
     - -7 dBm
     - -6 dBm
     - -7 dBm

M2's gate to vbat sets the rating at ss_cold and at tt with a 1.2 V cell,
and M1's gate to vss at ff_hot and at tt with a 1.5 V cell. Note that the
main operating point, 0 dBm into a 1.2 V cell, lies only 0.5 dB under the
rating at ss_cold (1.946 V), and that with a 1.5 V cell the rating lies 0.5
to 2 dB above the sensitivity. The specification's stress row at 5 dBm is
unmet, so you must decide whether the tag's reader field and cell voltage
keep the input under this rating, or accept the stress.

A limiter that held the worst pair at 1.93 V would leave the cell charging
at every point studied, inside a window of 0.137 to 0.153 V of worst pair
below 1.98 V with a 1.5 V cell (``make limiter-setpoint``, a study-only
shunt at rf, doc/studies.rst, Limiter set point). The IP has no limiter.

Layout
------

.. image:: layout.png

The drawn core (layout/rectifier_core.tcl, ``make layout``) is 165.5 x
159.1 um, 26,339 um2, with zero Magic DRC errors (build/layout.log) and an
LVS match with M1 at 0.48 um (doc/design_failures.rst, Margins of the static
drive). It overruns the area budget of 150 x 150 um by 17%, because the
divider grew to 15.8 mm for the wider tap separation and the resistor array
sets the core's width (doc/layout.rst, Size). The poly divider and feeds
fill the array, with RA and RC interleaved. The MIM capacitors and every rf,
grf and gate wire are kept off the array, and an n-well collector ring at
vss surrounds M1, with M2's deep n-well 52.3 um from it. doc/layout.rst gives
the details.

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
       conducts, and M1's p+ to n-well current then no longer counts as
       charge
   * - bias from mid through an RF choke, or one divider tap at 690 mV
     - taps at 0.653 and 0.547 V (1.2 V cell, ``make pins``, extracted
       core), 8.9% of vbias apart, each through its own 2000 um poly feed
     - the separation keeps the gate-to-rail pairs under 1.98 V at 0 dBm
       into a 1.2 V cell, and it sets the RF-off drain of the M2 and M1
       stack, which has no body effect with the bodies at mid
   * - 200 um / 130 nm PMOS, 100 um / 130 nm NMOS
     - pfet_01v8_lvt 450 / 0.48 um, nfet_01v8_lvt 90 / 0.25 um
     - the PMOS needs L of 0.35 um or more, and the reference widths at
       SKY130 lengths give 1.2 to 1.7 pF of gate (hand analysis,
       doc/design_review.rst, R5), which the gate branch and the match cannot
       absorb. M1 is drawn longer than that least length to cut the stack
       leakage that the wide tap separation raises, and the low-threshold
       devices keep the -8 dBm charge
   * - L2 of 60 nH (Section V)
     - L2 of 23 nH
     - keeps the branch below resonance with SKY130's gate and DC-block
       load, so the gates stay in phase with mid, at a gate gain that holds
       the stress at 0 dBm
   * - L-match of 14.2 nH and 2.6 pF for 5 dBm
     - L1 of 30.5 nH, with the core's own capacitance as the shunt element
     - sized for charge at -8 dBm first, then for S11 at 0 dBm
   * - operation to 5 dBm at either cell
     - a safe input power rating
     - the compensation that the -8 dBm row needs drives the gates past
       1.98 V at high power (doc/design_failures.rst, Device stress at 5 dBm)

The first release's core (M1 360/0.35 um, M2 60/0.25 um, taps 1.5% of vbias
apart, L1 31 nH, L2 29 nH) put 2.01 V (tt) and 2.08 V (ss_cold) across M2's
gate and vbat at 0 dBm into a 1.2 V cell. The present core holds that point
under 1.98 V with the wider tap separation, and pays for the stack leakage
that it raises with the longer M1, which costs PCE and sensitivity
(doc/design_failures.rst, Stress at the operating point and Margins of the
static drive). The first release's figures come from its CI run, its
``make sweep``, ``make crossings`` and ``make safe-power``, and the present
core's from the runs named above, all extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - First release
     - Present core
   * - Largest voltage across a device, 0 dBm, 1.2 V, worst corner
     - 2.08 V (ss_cold)
     - 1.946 V (ss_cold)
   * - Same, worst of the nine crossings
     - 2.090 V
     - 1.947 V
   * - Safe input power, worst corner, 1.2 / 1.5 V cell
     - -3.5 / -8.5 dBm
     - 0.5 / -7 dBm
   * - PCE, 0 dBm, 1.2 V, tt / ss_cold / ff_hot
     - 57.4 / 55.8 / 55.5%
     - 53.4 / 50.2 / 52.7%
   * - Net charge, -8 dBm, 1.2 V, ss_cold
     - 12.6 uA
     - 4.4 uA
   * - Sensitivity, 1.2 V, tt
     - -10 dBm
     - -9 dBm
   * - S11, 0 dBm, 1.2 V, worst corner
     - -10.8 dB
     - -8.8 dB
   * - Cell drain, RF off, ff_hot, 1.5 V
     - 318 nA
     - 366 nA
   * - Worst drain under weak RF (ff_hot, 1.5 V, -10 dBm)
     - 5.27 uA
     - 3.94 uA

The charge at ss_cold, -8 dBm stays 0.6 uA short of the 5 uA aim of the
drive revision. A static drive cannot buy it back without losing stress,
PCE or RF-off drain, which a gate gain that falls with input power would
avoid.

Open items
----------

These items stand in signoff/pending, which CI prints:

- Device stress at 5 dBm (stress_5dbm) is out of reach and unmet, with
  2.442 V against 1.98 V (M2 gate to vbat, ss_cold, 1.5 V, ``make sweep``).
  None of the three attempts recorded on the present core (less gate gain,
  wider devices and gate clamps, doc/stress/, ``make stress-attempts``)
  brings it under 1.98 V.
- Substrate injection (substrate_injection). mid goes up to 0.70 V below
  vss (ss_cold, 5 dBm, 1.2 V) and 0.47 V above vbat (ff_hot, 5 dBm, 1.2 V)
  in ``make pins``, which forward-biases the well junctions. The collector
  ring takes the injected electrons from vss, but no simulation here models
  the lateral substrate current.
- Drain under weak RF (weak_rf_drain). The cell discharges by up to 3.94 uA
  below the sensitivity (ff_hot, 1.5 V, -10 dBm, ``make sweep``), against
  366 nA with RF off. A drain near the RF-off figure needs compensation that
  acts only while mid reaches the rails.

The model row is met with 0.05 points to spare. Outside the row the model
reads up to 6.5 points high, at ff_hot with a 1.5 V cell (doc/model.rst,
Agreement).
