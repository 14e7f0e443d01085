Design failures
===============

Each note gives a failure met while building the first cut, its cause and its
fix. Figures are from the schematic, in the run named.

RF loss in the gate feed resistors
----------------------------------

The draft core read 44.0% at tt, 0 dBm; the same core with its gate feeds cut
into 10 um sections read 35.0% (pce bench, 300 cycles). Cause: poly on a gate
that swings a volt at 915 MHz is a distributed RC line, and its first 50 um
or so dissipate RF power. A lumped resistor puts its capacitance at the ends
and shows no loss. Fix: one feed resistor per gate from a shared tap, so two
resistor ends sit on gates instead of four, and the 200 um at each gate end is
simulated in 20 sections.

RF-off drain with separated taps
--------------------------------

With the taps at 0.575 and 0.45 of vbias the RF-off drain at ff_hot and 1.5 V
was 2.6 uA (operating point of a design-sweep deck, schematic). Cause: with both bodies at mid the
two devices form a stack whose gate-source voltages add up to the tap
separation, and nothing else holds them off. Fix: taps 1.5% apart, M2 at
0.25 um. The idle bench now reads 315 nA at ff_hot and 1.5 V, bias
included.

Well junction cards
-------------------

The kit's parasitic diode cards for the n-well and the deep n-well stopped
ngspice's transient with "time step too small" as soon as the junction was
forward biased, also in a deck holding one diode and a resistor. The kit's
xschem default area of 1e12 is also wrong under the models' scale of 1e-6: at
0.6 V it reads kiloamps. Fix: plain level-1 junction cards in the schematic,
with the kit's area terms (js, cj, mj, pb, n), and areas in square microns.
For the n-well over the substrate at 460 um2, the plain card reads 0.302 pA at
0.3 V of reverse bias against the kit card's 0.302 pA, and 5.3 uA at 0.6 V
forward against 3.3 uA (operating points of both cards in one deck). The
sidewall terms are left out until the wells are drawn.

A sweep that changed the wrong length
-------------------------------------

Part of the design sweep ran with M1 at 1 um instead of 0.35 um, because a
flag of the sweep script shared its name with the PMOS length. Its results
suggested that a bench hold loading the gates at RF selects a different steady
state, and a branch of the design was built on them. Retaken at the right
length, both kinds of hold give the same figure (51.7% at tt, 0 dBm, with
L2 of 29 nH and L1 of 40 nH), and the design returned to M1 at 0.35 um. Fix:
each sized point is now confirmed with the pce bench through signoff before
it is kept.

Rectified gate current in the MOS models
----------------------------------------

A free gate drifted away from its operating point after the hold was
released, by about 0.6 mV every 100 cycles at ff_hot. A deck that drives only a gate and mid with sines reads an average
gate current of 22 nA at ff, 70 C, and it does not fall with the time step,
while a DC sweep of the same gate reads zero. Cause: the kit's BSIM4 charge
model under a volt of RF, not a physical DC path. Fix: the bench releases the
hold 110 cycles before the end, so a settled gate stays within the 2 mV test.

Device stress at 5 dBm
----------------------

The largest terminal pair reaches 2.52 V at ss_cold, 1.5 V, 5 dBm, and
1.96 V at tt, 0 dBm, 1.2 V (swing budget in design_notes.rst). Cause: mid
swings 0.5 to 0.7 V beyond both rails at high power, and the gates swing
beyond mid by the compensation. Three attempts, each on a copy of the
committed core with ``signoff sim`` of the pce bench (ss_cold at 5 dBm and
1.5 V, tt at 0 and -8 dBm and 1.2 V, schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stress, ss_cold 5 dBm 1.5 V
     - PCE tt 0 dBm
     - PCE tt -8 dBm
   * - committed core (L1 38 nH, L2 29 nH)
     - 2.52 V
     - 52.3%
     - 24.9%
   * - 1. less compensation, L2 22 nH
     - 2.44 V
     - 51.6%
     - 14.2%
   * - 2. both devices twice as wide
     - 2.53 V (drain-source pairs 1.81 and 1.88 V)
     - 37.9% (S11 -4.3 dB)
     - -0.3%
   * - 3. twice as wide, match retuned (L1 26 nH, L2 16 nH)
     - 2.38 V
     - 50.8%
     - -0.1%

Wider devices bring the drain-source pairs under the limit, but the gate to
drain pairs stay near 2.4 V, because the gate swing that the compensation
needs at 0 dBm grows in proportion at 5 dBm. No attempt closed the row, and
the wider ones lose the -8 dBm row. Fix: none yet. stress_5dbm stays pending
with 2.52 V; a gate drive that limits at high power, or a thicker-oxide
device, is the next lever.

mid beyond the rails
--------------------

mid goes 0.39 V below vss and 0.45 V above vbat at tt, 0 dBm, 1.2 V, and up
to 0.72 V below vss and 0.60 V above vbat at 5 dBm. Beyond about 0.5 V that
forward-biases M1's n-well over the substrate and M2's p-well over its deep
n-well, which in silicon injects carriers into the substrate through the
parasitic bipolars. The simulated junctions carry that current as a plain
diode. Fix: none yet; the same drops that set the stress set this, and the
item is pending as substrate_injection.

Gate time constant
------------------

The plan aimed for 1,500 cycles; the first cut has about 10,000 (design
notes). Cause: the bias current limit sets megohms, and M1's gate with its
DC block is over 2 pF.
Fix: the bench holds the gates at their operating points, as described in the
design notes, and the long reference run checks the fixed count.

Long reference run
------------------

Command: ``make reference`` (bench/reference.sp: tt, 0 dBm, 1.2 V, no gate
hold, 50,000 cycles, one core, about 11 minutes, schematic).

Result: the free gates end 19 mV (gate_n) and 36 mV (gate_p) below their
operating points, so the 2 mV test fails and the bench prints nan. The raw
figure, printed as free_gate_pce_pct, is 52.01%, against 52.34% from the held
1,000-cycle pce bench at the same point: 0.33 points apart, inside the
0.5-point aim. Cause of the offsets: the rectified gate current of the kit's
MOS models (see above) has tens of nA to push through megohms, so a free gate
in simulation settles away from the operating point that a silicon gate
keeps. The reference does not settle to the 2 mV test, and this record says
so; the held bench is the figure of record. The second reference point of
the plan (ss_cold, 5 dBm, 1.5 V) has not been run.
