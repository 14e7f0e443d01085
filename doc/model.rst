Behavioural model
=================

The model (model/harvester.py) gives the harvester's efficiency, S11 and
cell current against available input power, and splits the available power
into PCE and losses. It follows the analysis of Karami and Moez, "A
Highly-Efficient RF Energy Harvester Using Passively-Produced Adaptive
Threshold Voltage Compensation" (Sections III and III-A to III-E), with two
changes: the devices are the DC surfaces of block simulations, and the match
and the gate branch are the AC response of the whole linear network instead
of lumped values. You run it through the model bench (signoff run, row
model_agreement) or alone at every sweep power with ``make sweep``.

Block simulations
-----------------

The model bench (model/bench.py) first runs three block decks from
model/decks at the corner and cell voltage of the run, on the same kit
section and netlists as the transistor benches (the extracted core, the
schematic match and coils, spice/harvester.spice).

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit and sweep
     - Gives
   * - m1_iv
     - core with vbat tied to mid, gate_p from -2 to 2.8 V in 0.1 V steps,
       mid from -1.2 to 2.2 V in 50 mV steps
     - I1, the current from vss into mid through M1, its junctions and the
       n-well junction
   * - m2_iv
     - core at the cell voltage, gate_n and mid swept over vdd - 3.4 to
       vdd + 1.8 V and vdd - 2.4 to vdd + 1 V
     - I2, the current from mid into the cell through M2, its junctions and
       the well junctions on vbat
   * - network_ac
     - whole harvester with RF off, one AC drive at a time at port, rf and
       mid through 1 F blocks, at f0, 2 f0 and 3 f0
     - the operating point (gate taps, bias current) and the responses of
       the linear network, gate voltages and coil currents

Equations
---------

The source has an EMF of amplitude Vs = sqrt(8 Rs Pavail) behind Rs = 50 ohm
(Section III-A, eq. 16). At each harmonic k of the carrier (k = 1 to 3) the
linear network takes the currents I = Y_k v into its nodes port, rf and mid,
with Y_k from network_ac. No other current enters rf, the port takes
(Vs - v_port)/Rs at the carrier and -v_port/Rs above it, and the devices draw
the phasors of I2 - I1 from mid. For given mid phasors the two linear
equations give v_port and v_rf at each harmonic. At the carrier this is the
match's transformation and passive gain of Section III-A (eq. 15 to 17). Each
gate phasor is its row of the AC response times (v_port, v_rf, v_mid), which
is the gate transfer of Section III-E (eq. 21) for the real branch.

Mid and each gate are sums of the carrier and its harmonics:

  mid(t) = Vm + sum over k of Re(V_k exp(j k w t)), gate(t) = Vtap + sum over k of Re(G_k exp(j k w t))

Each gate's mean is its divider tap, which is its exact mean in steady state
(the divider is the only DC path to a gate). Seven real unknowns (Vm and the
three mid phasors) solve seven conditions by Newton's method, over one period
sampled at 256 points:

- The charge balance per cycle (Section III, eq. 7): CR passes no DC, so the
  mean of I1 equals the mean of I2.
- Kirchhoff's law at mid for each harmonic: the network's current into mid
  equals minus that harmonic of I2 - I1.

The paper's analysis takes the input as a sinusoid (Section III). That is
not enough here: the conduction pulses put 2nd and 3rd harmonics of 8 to 9%
of the carrier on mid (the model itself at ff_hot, -5 dBm, 1.2 V, on the
blocks of ``make sweep``), and the charge balance, which weighs the exponential parts of the
device currents, then sets a different DC level at mid (doc/design_failures.rst,
Model without harmonics). The model solves from -25 dBm upward in 1 dB steps,
each point starting from the last.

Loss split
----------

The split is an energy balance that closes exactly. With P_port the carrier
power into the port, P_h the harmonic power that leaves through the port into
the source resistance, P_L1 the power into L1 (its voltage times its current)
and P_dev the power that the devices draw from mid (Section III, eq. 5),
each summed over the harmonics, and Icell the net cell current:

.. list-table::
   :header-rows: 1

   * - Share
     - Power
   * - reflection
     - Pavail - P_port
   * - harmonics
     - P_h
   * - L1
     - P_L1
   * - gate path
     - P_port - P_h - P_L1 - P_dev: L2, the gate feeds, the gates and every
       other loss of the linear network
   * - conduction
     - mean of (0 - mid) I1 while I1 > 0, plus mean of (mid - vdd) I2 while
       I2 > 0
   * - reverse leakage
     - the same means while the currents are negative
   * - bias
     - vdd times the divider current
   * - PCE
     - vdd Icell, with Icell the mean of I2 less the bias current

The specification's matching loss is the sum of reflection, L1 and the gate
path, which the bench prints as loss_matching_pts. No limiter is in the
design, so none is reported inside it.

Because mean(I2) = mean(I1), P_dev equals vdd mean(I2) plus both devices'
dissipation, so the shares add up to the available power. The model bench
fails a run whose shares miss 100 by more than 0.5 points. The datasheet's
plot and doc/model_sweep.csv carry the harmonics and the bias together as
other.

Against the transistors
~~~~~~~~~~~~~~~~~~~~~~~

``make loss-split`` balances every element of the extracted harvester at
three points (doc/studies.rst, Loss split) and runs the model bench at the
same points. The shares are grouped so that both sides count the same
parts: the transistors' reflection includes the harmonics that leave through
the port, their M1 and M2 include the well junctions as the model's device
surfaces do, and the DC power of the divider is taken out of their feeds
and shown as bias. Shares in points of the available power, extracted core,
present design (M1 450/0.48 um, L1 30.5 nH):

.. csv-table::
   :header: "Share (points)", "Model", "Transistors", "Model less transistors"

   "**tt, 0 dBm, 1.2 V**", "", "", ""
   "reflection, harmonics included", "3.80", "10.27", "-6.47"
   "L1", "6.16", "7.10", "-0.94"
   "L2", "2.10", "2.99", "-0.89"
   "rest of the gate path (feeds, gates, MIM, pads, parasitics)", "2.94", "2.79", "+0.16"
   "M1, M2 and the well junctions", "29.13", "23.48", "+5.66"
   "bias divider, DC", "0.01", "0.01", "+0.00"
   "PCE", "55.85", "53.37", "+2.48"
   "S11 (dB)", "-14.39", "-9.93", "-4.46"
   "**ss_cold, -8 dBm, 1.2 V**", "", "", ""
   "reflection, harmonics included", "53.46", "54.62", "-1.16"
   "L1", "20.99", "21.26", "-0.26"
   "L2", "8.59", "8.70", "-0.11"
   "rest of the gate path (feeds, gates, MIM, pads, parasitics)", "11.15", "10.93", "+0.22"
   "M1, M2 and the well junctions", "1.19", "1.10", "+0.10"
   "bias divider, DC", "0.05", "0.05", "-0.00"
   "PCE", "4.56", "3.34", "+1.22"
   "S11 (dB)", "-2.72", "-2.63", "-0.09"
   "**ss_cold, 5 dBm, 1.5 V**", "", "", ""
   "reflection, harmonics included", "17.69", "24.52", "-6.83"
   "L1", "4.54", "4.93", "-0.39"
   "L2", "1.29", "2.06", "-0.76"
   "rest of the gate path (feeds, gates, MIM, pads, parasitics)", "1.65", "1.62", "+0.04"
   "M1, M2 and the well junctions", "25.85", "19.48", "+6.36"
   "bias divider, DC", "0.00", "0.00", "-0.00"
   "PCE", "48.97", "47.39", "+1.58"
   "S11 (dB)", "-7.59", "-6.13", "-1.45"

At -8 dBm every share agrees within 1.2 points. At 0 and 5 dBm the model
puts 5.7 to 6.4 points more into the devices and 6.5 to 6.8 points less into
reflection than the transistors, and reads S11 4.5 dB better at tt, 0 dBm,
so its PCE reads 2.5 points high there. On the first release the same two
errors were 3.5 to 4.7 and 2.3 to 4.3 points and nearly offset each other.
The model's input resistance at rf sits closer to the match than the
transistors' while the devices conduct hard. Its gate capacitance at the
RF-off operating point and its device surfaces without charge are the
candidates (Agreement below), but neither was checked as the cause.

Device laws
-----------

Each device is its block simulation's I-V surface, read bilinearly in
asinh(I / 1 pA), so that exponential parts interpolate as straight lines. The
law fails when the solver asks for a point outside the surface. A compact
EKV law with body effect (pinch-off with gamma, a mobility term and
channel-length modulation, bulk at mid) was fitted to M1's surface first, by
``make compact-fit`` on the block simulations of ``make sweep``. Above
100 uA it missed the surface by a median of 18% at tt and 29% at ss_cold,
and by 49% and 59% at the 90th percentile. The body sits at mid, so M1 runs
with up to 0.7 V of forward body bias while it conducts, where the
square-root body effect is poor. That error in the conducting current would
use most of the 5-point budget of model_agreement, so the surfaces stand in
for the law.

Agreement
---------

``make sweep`` ran the model and the pce transient at every corner, both
cells and eleven input powers from -20 to 5 dBm (doc/sweep.csv,
doc/model_sweep.csv, extracted core with M1 450/0.48 um and L1 30.5 nH).
The model minus the transistors from -10 dBm up, in points:

.. csv-table::
   :header: "Cell, corner", "-10", "-7.5", "-5", "-2.5", "0", "2.5", "5 dBm"

   "1.2 V, tt", "-0.08", "3.15", "3.24", "2.90", "2.47", "1.77", "1.95"
   "1.2 V, ss_cold", "0.01", "2.39", "4.88", "4.95", "3.41", "1.71", "1.08"
   "1.2 V, ff_hot", "0.22", "1.28", "1.75", "2.35", "3.68", "4.04", "4.11"
   "1.5 V, tt", "0.04", "0.61", "3.32", "3.92", "3.78", "2.99", "3.04"
   "1.5 V, ss_cold", "0.01", "0.10", "4.52", "5.87", "4.32", "2.37", "1.58"
   "1.5 V, ff_hot", "0.75", "0.63", "1.77", "4.35", "6.35", "6.47", "6.28"

Below -10 dBm, where the cell discharges, the model reads the transistors'
PCE within 0.30 points at every corner and cell (model minus transistors,
in points, ``make sweep``):

.. csv-table::
   :header: "Cell, corner", "-20", "-17.5", "-15", "-12.5 dBm"

   "1.2 V, tt", "0.01", "0.01", "0.02", "0.03"
   "1.2 V, ss_cold", "0.00", "0.00", "0.00", "0.00"
   "1.2 V, ff_hot", "0.05", "0.03", "0.04", "0.30"
   "1.5 V, tt", "0.02", "0.02", "0.02", "0.02"
   "1.5 V, ss_cold", "0.00", "0.00", "0.00", "0.01"
   "1.5 V, ff_hot", "0.07", "0.06", "0.03", "0.04"

So the model's device surfaces carry the stack leakage that the gates
multiply under weak RF (doc/design_failures.rst, Drain under weak RF).

The row model_agreement (5 points, tt and ss_cold at 1.2 V) holds with its
largest error 4.95 points, at ss_cold and -2.5 dBm, so it is met with only
0.05 points to spare. ``signoff sim signoff/harvester.toml model --corner
ss_cold --at pin_dbm=-2.5 --at vdd=1.2`` runs that point alone. Above
-7.5 dBm the model reads high at every corner and cell, by up to 6.5 points
at ff_hot, 1.5 V, and the error follows its match: at ss_cold, -2.5 dBm,
1.2 V the model reads S11 at -15.2 dB and the transistors at -9.8 dB, so the
model puts 3.0 points in reflection where the transistors lose about 10.
The first release's core read errors of 1.28 points at most on the same
rows, and the revised core at M1 L 0.45 um and L1 29.5 nH 2.68 points. The
longer M1 and the higher L1 move the transistors' best match to a lower L1
than the model's. The model's gate and mid capacitances are those of the
RF-off operating point, and its device currents are DC surfaces with no
charge, so the gate-channel capacitance that M1 adds while it conducts is
missing. That cause is a reading of these figures and was not checked by a
run. See doc/design_failures.rst, Model match at the longer M1.
