Design failures
===============

Each note gives a failure met while building the harvester, its cause and its
fix. Figures are from the schematic unless the note says extracted, in the
run named.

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

Drain under weak RF
-------------------

Below its sensitivity the harvester drains the cell faster than with RF off
(``make sweep``, extracted core, doc/weak_rf.csv). At ff_hot the net cell
current with a 1.5 V cell is -0.56 uA at -20 dBm, -1.43 uA at -15 dBm and
-5.27 uA at -10 dBm, against 318 nA with RF off, and with a 1.2 V cell it
reaches -1.35 uA at -12.5 dBm against 257 nA. Every corner and cell drains
more under weak RF than with RF off, from 1.1 times (ss_cold, 1.2 V) to
17 times (ff_hot, 1.5 V).

Cause: below sensitivity mid's DC stays near its RF-off level while both
gates swing about it, in phase and further than mid. The stack of M2 and M1
then sees its gate-source voltages swing by Acn and Acp, each gate's swing
about mid, and in weak inversion its current follows the exponential of
each swing. The two devices carry the same mean current, so mid's DC
settles where both gain alike and the RF-off stack leakage is multiplied by
about sqrt(I0(Acn/nVt) I0(Acp/nVt)), with I0 the modified Bessel function of
order zero and nVt about 39 mV at 70 C. Near sensitivity a second path
opens. mid peaks below vbat while gate_n stands above mid, so M2 turns on
backwards and passes current from the cell into mid, and M1 passes it on to
vss. At ff_hot, -10 dBm, 1.5 V mid peaks at 1.29 V, 0.21 V below vbat, and
gate_n peaks at 1.75 V, 0.47 V above mid's peak (bench/pins.sp at that
point, ``make weak-rf-estimate``).

Check: ``make weak-rf-estimate`` runs bench/pins.sp at ff_hot from -20 to
-10 dBm and takes Acn and Acp as each gate's amplitude less mid's (half of
peak to peak over the last 100 cycles). The estimate is the bias plus the
RF-off stack leakage of doc/idle.csv (191 nA at 1.5 V, 156 nA at 1.2 V)
times the multiplier.

.. csv-table::
   :header: "Cell (V)", "Input (dBm)", "mid (V)", "Acn (V)", "Acp (V)", "Multiplier", "Estimate (uA)", "Simulated (uA)"

   "1.2", "-20", "0.204", "0.107", "0.085", "3.2", "-0.60", "-0.45"
   "1.2", "-15", "0.362", "0.190", "0.151", "15.8", "-2.56", "-1.03"
   "1.2", "-12.5", "0.482", "0.254", "0.200", "57", "-9.0", "-1.35"
   "1.2", "-10", "0.630", "0.336", "0.257", "295", "-46", "-0.31"
   "1.5", "-20", "0.204", "0.106", "0.085", "3.2", "-0.73", "-0.56"
   "1.5", "-15", "0.364", "0.190", "0.151", "15.6", "-3.11", "-1.43"
   "1.5", "-12.5", "0.487", "0.254", "0.202", "59", "-11.4", "-3.06"
   "1.5", "-10", "0.649", "0.341", "0.267", "354", "-68", "-5.27"

The estimate reads the drain within a factor of 1.4 at -20 dBm, where both
swings are under three nVt, and reads it high by 2 to 4 times at -15 and
-12.5 dBm. At larger swings the devices leave the exponential law while they
conduct, and mid's DC moves off its RF-off level, so the estimate gives the
mechanism and the order of the drain at the lowest inputs only. At -10 dBm
the 1.2 V cell is 1 dB below its sensitivity and already nearly charges,
while the 1.5 V cell drains 5.27 uA through the backwards path above.

The figures above belong to the first release. The revised drive (Stress at
the operating point, below) has a lower gate gain and a longer M1, so the
backwards path opens less, but its wider tap separation raises the RF-off
stack leakage. With M1 at 0.48 um and L1 at 30.5 nH (Margins of the static
drive, below), at ff_hot, 1.5 V it drains 0.56 uA at -20 dBm, 1.16 uA at
-15 dBm and 3.94 uA at -10 dBm, against 366 nA with RF off, and at 1.2 V up
to 1.11 uA at -12.5 dBm (``make sweep``, extracted core, doc/weak_rf.csv).
With M1 at 0.45 um and L1 at 29.5 nH the same sweep read 0.65, 1.32 and
4.23 uA at 1.5 V against 430 nA.

Fix: none in a static drive. The tap separation sets the RF-off stack
leakage, and a smaller one cuts both drains but raises the stress at 0 dBm,
which the revision had to bring under 1.98 V. The drain under weak RF stays
open as weak_rf_drain in signoff/pending. A drain that stays near the RF-off
figure under weak RF needs compensation that acts only while mid reaches the
rails.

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
forward against 3.3 uA (operating points of both cards in one deck). Now
that the core is drawn, the cards sit in spice/harvester.spice with the drawn
areas and perimeters (doc/layout.rst) and the kit's sidewall term jsw, and
with no capacitance, because the extraction carries the well capacitance.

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

Gate drift after the hold is released
-------------------------------------

A free gate drifted away from its operating point after the hold was
released, by about 0.6 mV every 100 cycles at ff_hot in an earlier cut. This
was first put down to a rectified gate current in the kit's MOS models, which
is wrong. The models set igcmod = igbmod = 0, so they carry no gate current,
and every other part on a gate node (MIM DC block, poly feed and its
capacitance) is linear. In exact arithmetic a gate's steady mean is therefore
its operating point, and any mean current at a gate is numerical, left by the
integration.

``make gate-current`` (bench/gate_current.sp, ff models at 70 C, about 10 s)
checks this on the two devices alone. It drives mid and each gate with sines
as at ff_hot, 0 dBm, 1.2 V (mid 0.605 V, gate_p 0.591 V and gate_n 0.609 V
mean, with fundamental amplitudes of 0.975, 1.294 and 1.418 V, taken from the
held pce bench at that point). Nothing else connects to either gate. The deck
integrates each gate current over cycles 100 to 200 with the solver settings
of measure.inc and divides by the window.

.. list-table::
   :header-rows: 1

   * - Run
     - M1 (gate_p)
     - M2 (gate_n)
   * - operating point at the mean levels
     - 0
     - 0
   * - transient, step T/100, reltol 1e-5
     - 1.08 nA
     - -0.23 nA
   * - transient, step T/400, reltol 1e-5
     - 0.72 nA
     - -0.13 nA
   * - transient, step T/100, reltol 1e-6
     - -0.08 nA
     - -0.002 nA

The mean gate current changes with the time step, and falls more than
tenfold when reltol is ten times tighter, against a peak gate current of
2.8 mA in M1. The deck's measurement (bench/gate_current.inc) reads known
resistive loads to within 0.1 nA in tests/cases/gate_current_known.sp. That
test first showed that its integrators, charged at the operating point,
lost their resolution for any gate with a DC current. They now start at the
transient, and the table above is from the deck so mended. It
is numerical. The earlier figure of 22 nA that did not fall with the time step
does not reproduce, and its deck is not in the project. Note that an average
of the sampled gate current, rather than its integral, reads tens of nA of
either sign in this deck, changing with the step and the window edges, so it
cannot resolve a current of this size.

The devices alone give about 1 nA at the bench's step. The same deck at tt,
27 C, with the tt levels (a copy run by hand, not a make target) reads
0.53 nA for M1 and -0.21 nA for M2 at T/100. A free gate in the long
reference run at tt settles 19 to 36 mV below its operating point, which
through about 5 Mohm is 4 to 7 nA, and gate_n moves opposite to the way its
own device's current would push it. Most of the numerical current therefore
comes from the integration of the whole gate node, not from the device model.

Fix: none in the circuit. The bench holds each gate at its operating point,
which is valid because the drift is numerical, and releases it 110 cycles
before the end so that a settled gate stays inside the 2 mV test. At ff_hot,
0 dBm, 1.2 V the held pce bench ends with gate_p 0.37 mV below and gate_n
0.11 mV above its operating point (``signoff sim`` of a copy of the pce bench,
schematic). The hold would not be valid for a gate whose steady DC moves with
the RF on purpose, such as one behind a DC-restoring clamp.

Device stress at 5 dBm
----------------------

The largest terminal pair of the committed first cut reaches 2.52 V at
ss_cold, 5 dBm, 1.5 V (M2 gate to vbat), and 1.96 V at tt, 0 dBm, 1.2 V (swing
budget in design_notes.rst). The current schematic, with the estimated wire
loads removed and the well junction cards at the top level, reads 2.50 V and
1.95 V at the same points (a copy of the pce bench that also prints each net's
extremes, run with ``signoff sim`` at the points of the pin table in
README.md, schematic).

Cause. Each device blocks vbat plus the other device's conduction drop,
because mid swings from one drop below vss to one drop above vbat. At 5 dBm
the drops are 0.5 to 0.8 V, so even the drain-source pairs pass 1.98 V at a
1.5 V cell unless both drops stay under 0.48 V. The gate-drain pairs are
worse. Each gate swings k times the rf amplitude a about a DC level near
vbat/2, so in the blocking half-cycle M1's gate rises to vbat/2 + k a over vss
and M2's gate falls to vbat/2 - k a under vbat. Either pair stays within
1.98 V only while k a is below 1.98 - vbat/2, which is 1.38 V at a 1.2 V cell
and 1.23 V at 1.5 V. The doubler sets a near
(vbat + both drops)/2. At tt, 0 dBm, 1.2 V the run above reads a = 1.03 V
(fundamental), so k of about 1.35 fits, which is what L2 gives. At tt, 0 dBm,
1.5 V it reads a = 1.15 V, so only about 1.07 fits, and less at 5 dBm where
the drops grow. The -8 dBm row needs k of about 1.35 for its margin at
ss_cold (with less, in attempt 1 below, PCE at tt, -8 dBm falls from 24.9% to
14.2%). L2 and the gate load fix k for every input, so no one value meets
both.

Three attempts on a copy of the committed core, each run with ``signoff sim``
of the pce bench (ss_cold at 5 dBm and 1.5 V, tt at 0 and -8 dBm and 1.2 V,
schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Stress, ss_cold 5 dBm 1.5 V
     - PCE tt 0 dBm
     - PCE tt -8 dBm
   * - first-cut core (L1 38 nH, L2 29 nH)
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
needs at 0 dBm grows in proportion at 5 dBm.

Three further levers were studied on the schematic at ss_cold, 5 dBm, 1.5 V,
with the other rows checked for the best variants. Their design-sweep decks
are not kept in the project, so the figures below are those recorded when
they ran, and none was rerun for this note.

.. list-table::
   :header-rows: 1

   * - Lever
     - Variants
     - Best stress
     - What broke
   * - DC-restoring clamps on both gates (thick-oxide clamp devices, their
       gates at the divider taps)
     - 14
     - 2.00 V over the whole run, 1.86 V settled
     - The clamps lag the 100-cycle RF ramp. In steady state they
       over-compensate, so the net charge turns negative, or PCE at tt, 0 dBm
       falls by 10 points.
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
       branch, so rf collapses to the level where the clamp just conducts
       (S11 -2 to -4 dB, no net charge). Clamps low enough for the row also
       stop the 0 dBm and -8 dBm points. The rf shunt alone leaves 2.33 to
       2.45 V.

The variants that met 1.98 V (1.83 and 1.91 V) delivered no net charge. The
closest one that still charged the cell and held the RF-off drain read
2.09 V, at a cost of 10 points at 0 dBm. Note that a DC-restoring clamp moves
its gate's DC with the RF on purpose, which breaks the premise of the bench's
gate hold, so such a design needs another settling method.

Result. No lever met the row without losing another, as the analysis
predicts: the gate excursion must stay within 1.98 - vbat/2, rf must reach
(vbat + both drops)/2, and the gate drive must stay near 1.35 times rf for
the -8 dBm row. stress_5dbm is out of reach with 1.8 V rectifier devices in
this doubler. It stays printed as unmet with its figure: 2.52 V for the
first-cut core at ss_cold, 5 dBm, 1.5 V (schematic), and 2.64 V for the drawn
core with L1 of 31 nH (``signoff run signoff/harvester.toml``, extracted),
because the retuned match passes more swing (Match detuned by the extracted
core). The best of the recorded attempts is 2.38 V. The locked table records
the attempts. The gate drive is unchanged. What
could close the row later is a gate gain that falls with input power. That
needs a loop whose stability and start-up must be shown, and it must meet D1
to D3 of design_review.rst. Until then the datasheet rates the safe input
power for each cell voltage and corner instead.

mid beyond the rails
--------------------

mid goes 0.43 V below vss and 0.31 V above vbat at tt, 0 dBm, 1.2 V, and up
to 0.70 V below vss and 0.47 V above vbat at 5 dBm (``make pins``, twelve
points at 0 and 5 dBm, extracted core, present design). The first release
read 0.37 and 0.43 V at tt, 0 dBm and 0.70 and 0.64 V at 5 dBm. Beyond about 0.5 V that
forward-biases M1's n-well over the substrate and M2's p-well over its deep
n-well, which in silicon injects carriers into the substrate through the
parasitic bipolars. The simulated junctions carry that current as a plain
diode. The drawn core puts an n-well collector ring at vss between M1's
n-well and M2's deep n-well (doc/layout.rst), so electrons that M1's n-well
injects are collected from vss rather than from the cell, but no simulation
here models that lateral current. Fix: none in the circuit; the same drops
that set the stress set this, and the item is pending as
substrate_injection.

Gate time constant
------------------

The plan aimed for 1,500 cycles; the first cut has about 10,000 (design
notes). Cause: the bias current limit sets megohms, and M1's gate with its
DC block is over 2 pF.
Fix: the bench holds the gates at their operating points, as described in the
design notes, and the long reference run checks the fixed count.
On the present core an AC sweep of each gate's impedance with the RF off
reads 11,700 cycles on gate_n and 17,200 on gate_p at ss_cold, and 8,870
and 12,540 at tt, with a 1.5 V cell (``signoff sim
study/routes/a/harvester.toml tau --corner ss_cold,tt --at vdd=1.5``,
extracted core).

Long reference run
------------------

Command: ``make reference`` (bench/reference.sp: tt, 0 dBm, 1.2 V, no gate
hold, 50,000 cycles, one core, about 11 minutes, schematic).

Result: the free gates end 19 mV (gate_n) and 36 mV (gate_p) below their
operating points, so the 2 mV test fails and the bench prints nan. The raw
figure, printed as free_gate_pce_pct, is 52.01%, against 52.34% from the held
1,000-cycle pce bench at the same point: 0.33 points apart, inside the
0.5-point aim. Cause of the offsets: a numerical mean current of a few nA at
each gate node (see Gate drift after the hold is released) flows through
about 5 Mohm, so a free gate in simulation settles away from the operating
point that the circuit keeps in exact arithmetic. The reference does not
settle to the 2 mV test, and this record says so; the held bench is the
figure of record. The reference runs at ss_cold, 5 dBm, 1.5 V and at
ss_cold, -8 dBm, 1.2 V are recorded in doc/studies.rst.

Release step of the gate hold
-----------------------------

Once the core was drawn, the pce bench printed no figure at -8 dBm at any
corner: its drift test read 0.6 to 2.3% against 0.5% (crossings and
``make reference-slow-m8dbm``, schematic, and ``signoff sim`` of the pce bench
on the extracted core). Cause: the hold sensed each gate through one 10 kohm,
1 pF low-pass, which let about 2% of the gate swing through its 20 kohm
output. That small RF load lowered the cell current by about 0.2 uA while the
hold acted, so the release alone moved the current between the two windows
(``study/release_step.py`` shows it). Fix: the hold senses through two such
sections, which pass about 0.03% of the swing. The drift at ss_cold, -8 dBm,
1.2 V fell to 0.04% on the extracted core, and the figures at 0 dBm did not
move (57.35% at tt before and after, extracted).

Match detuned by the extracted core
-----------------------------------

With L1 at 38 nH, sized on the schematic with estimated wire loads, the
extracted core read 45.7% and -6.3 dB at tt, 0 dBm, and -5.5 dB at ff_hot,
which misses the -8 dB and -6 dB S11 rows (``signoff run
signoff/rectifier_core.toml``, extracted). Cause: the extraction finds more
capacitance on mid and on the gates than the estimates (mid to vss about
74 fF, plus each MIM's met4 over met3), which moves the resonance of the
match. Fix: L1 of 31 nH, chosen from ``make match-sweep`` (extracted):

.. list-table::
   :header-rows: 1

   * - L1
     - tt, 0 dBm, 1.2 V
     - ss_cold, 0 dBm, 1.2 V
     - ff_hot, 0 dBm, 1.5 V
     - ss_cold, -8 dBm, 1.2 V
   * - 28 nH
     - 60.2%, -20.2 dB
     - 58.4%, -22.6 dB
     - 63.3%, -20.0 dB
     - 1.7 uA (1.3%)
   * - 31 nH
     - 57.4%, -12.9 dB
     - 55.8%, -13.7 dB
     - 59.6%, -12.2 dB
     - 12.6 uA (9.6%)
   * - 34 nH
     - 53.0%, -9.2 dB
     - 51.5%, -9.6 dB
     - 53.8%, -8.4 dB
     - 15.6 uA (11.8%)
   * - 38 nH
     - 45.7%, -6.3 dB
     - 44.1%, -6.4 dB
     - 44.4%, -5.5 dB
     - 3.3 uA (2.5%)

Each cell gives PCE and S11 at 0 dBm, and the cell current at -8 dBm. Below
31 nH the 0 dBm figures still rise, but the charge at ss_cold, -8 dBm falls
towards zero, and above 34 nH both fall. 31 nH keeps S11 at -12 dB or better
at 0 dBm (the design targets are -12 dB at tt and -10 dB at the corners) and
12.6 uA of charge at ss_cold, -8 dBm. Note that the better match also raises
the swing at 5 dBm, so the stress grows (design_failures.rst, Device stress
at 5 dBm).

Compact device law in the model
-------------------------------

The model first described M1 by an EKV law with body effect, fitted to its
DC block simulation. Above 100 uA the fit missed the simulated current by a
median of 18% at tt and 29% at ss_cold, and by 49% and 59% at the 90th
percentile (``make compact-fit`` on the blocks of ``make sweep``). M1's body
sits at mid, so it conducts with up to 0.7 V of forward body bias, where the
square-root body effect of the law is poor. M2's junction extraction failed
outright (a negative ideality factor on the most-off gate), so no M2 fit was
kept. The fix was to use each device's simulated I-V surface itself, read
bilinearly in asinh(I / 1 pA), as doc/model.rst describes.

Model without harmonics
-----------------------

The first model took mid and the gates as pure sinusoids, as the reference's
analysis does. The model curve of ``make sweep`` on that version read within
1.5 points of the transistors at tt and ss_cold, but up to 8.5 points low at
ff_hot, 1.2 V, from -7.5 to -2.5 dBm, with 6 to 11 points in reverse leakage.
Its S11 agreed there within 0.3 dB, so the accepted power was right and the
conversion was not. The conduction pulses put 2nd and 3rd harmonics of
8 to 9% of the carrier on mid (the harmonic model at ff_hot, -5 dBm, 1.2 V),
and the charge balance, which weighs the
exponential ends of the device currents, sets a different DC level at mid
once they are included. The fix was a harmonic balance over the carrier and
two harmonics, with the network's response at 2 f0 and 3 f0 from the same AC
block deck. The largest ff_hot error fell to 3.7 points, and the reverse
leakage at tt, 0 dBm from 0.8 to under 0.01 points.

Model's M1 sweep too narrow for a 1.5 V cell
--------------------------------------------

The first M1 block deck swept mid up to 2.2 V. With a 1.5 V cell at tt and
5 dBm the solver needed mid above that, and the model bench stopped with
"device law used outside its block simulation" (model curve of ``make
sweep``). The law never extrapolates, so the run failed rather than read a
wrong figure. The fix was to sweep mid up to vdd + 1.1 V and the gate up to
vdd + 1.6 V, as the M2 deck already did relative to the cell.

Stress at the operating point
-----------------------------

The drive of the first release put more than 1.98 V across M2's gate and
vbat at its own operating point, 0 dBm into a 1.2 V cell: 2.01 V at tt and
2.08 V at ss_cold (``make sweep`` of that design, extracted core). Each gate
swings about its tap, so with Gn and Gp the peak drives of M2 and M1 and
s = tapn - tapp::

    M2 gate to vbat = Gn + 2 (vbat - tapn)
    M1 gate to vss  = Gp + 2 tapp
    sum             = 2 vbat - 2 s + Gn + Gp

A lower gate gain does not lower the sum by much, because the weaker
devices then drop more and rf swings further, which restores the gate
amplitude. What lowers it is a wider tap separation, or stronger devices
whose smaller drops shrink rf's swing. Both raise the RF-off stack leakage
at ff_hot, so the revision pays for them with a longer M1, which cuts the
RF-off stack leakage at ff_hot, 1.5 V about 1.7 times from 0.35 to 0.4 um and
4 times at 0.5 um (idle bench on the schematic, same taps), and with a
longer divider.

The steps below were rerun by ``make drive-steps``, which simulates the
core's schematic at each step's sizes with the wiring capacitance of the
drawn core (study/drive_steps.py, doc/drive_steps.csv). At the revised sizes
it reads within 0.02 V, 0.3 points of PCE and 0.5 uA of the extracted core.
Stress is at 0 dBm into 1.2 V, charge at ss_cold, -8 dBm, 1.2 V and drain at
ff_hot, 1.5 V, RF off.

.. list-table::
   :header-rows: 1

   * - Step
     - Stress tt / ss_cold / ff_hot (V)
     - PCE tt / ss_cold (%)
     - Charge (uA)
     - Drain (nA)
     - What broke
   * - first release
     - 2.023 / 2.095 / 1.977
     - 55.7 / 54.2
     - 11.3
     - 315
     - stress above 1.98 V at tt and ss_cold
   * - 1. taps 6 % apart
     - 1.980 / 2.048 / 1.940
     - 55.9 / 54.9
     - 14.3
     - 536
     - stress still above 1.98 V, drain over the 500 nA row
   * - 2. taps 10 % apart, M2 90 um, CBN 16 um
     - 1.899 / 1.932 / 1.877
     - 54.4 / 54.1
     - 9.6
     - 1123
     - drain more than twice the row
   * - 3. M1 520/0.5 um, CBP 30 um, L2 21 nH, L1 31.5 nH, taps 9 % apart
     - 1.868 / 1.934 / 1.847
     - 50.0 / 45.9
     - 2.4
     - 345
     - the larger M1 detuned the match on the drawn core, and the charge at
       -8 dBm fell to 1.0 uA there (extracted, S11 -6.8 dB at tt, 0 dBm)
   * - 4. M1 400/0.4 um, CBP 26 um, CBN 20 um, L2 24 nH, taps 6 % apart
     - 1.919 / 1.963 / 1.897
     - 56.8 / 54.4
     - 4.9
     - 391
     - 1.97 V at ss and sf crossings, too little margin to 1.98 V
   * - revised: M1 450/0.45 um, CBP 28 um, CBN 18 um, L2 23 nH, L1 29.5 nH,
       taps 8.9 % apart
     - 1.908 / 1.935 / 1.892
     - 56.1 / 53.2
     - 3.6
     - 424
     - charge at -8 dBm under the 5 uA aim, drain over the 400 nA aim

Step 3 ran extracted before its match was retuned: ``signoff sim
study/harvester.toml pce`` read 43.8 % and S11 -6.85 dB at ss_cold, 0 dBm,
and 1.03 uA at ss_cold, -8 dBm. Its M1 gate bars and the 30 um CBP add about
150 fF to gate_p in the extraction, which the lower L2 could not carry at
-8 dBm.

Result. The revised drive meets 1.98 V at every corner and crossing on the
extracted core, and the 1.93 V aim at tt, ss_cold and ff_hot, but not at every
crossing (see doc/studies.rst, Crossings). Two aims of the revision are
missed by a little: the charge at ss_cold, -8 dBm is about 4 uA against
5 uA, and the RF-off drain at ff_hot, 1.5 V is about 430 nA against 400 nA.
Both follow from the same trade, because a wider tap separation raises the
drain, and more gate gain or a smaller separation raises the stress. A gate
gain that falls with input power lifts all three, which needs the limiter.

Gate feed sections in res_xhigh_po
----------------------------------

The gate-end feed sections lose 12.4 points at ss_cold, -8 dBm, 1.2 V on
the first release (``make loss-split``) and 10.7 points on the revised
drive. Each section is a distributed RC line whose input conductance is
about sqrt(w C' / 2 R'), so a poly of higher sheet resistance at the same
width and capacitance per length lowers the loss by the square root of the
sheet ratio. The 20 gate-end sections of each feed were put in
res_xhigh_po_0p35 at the same lengths, on the schematic with the drawn
core's wiring (the deck of ``make drive-margins``, revised core, M1 L
0.45 um, L1 29.5 nH, ss_cold, -8 dBm, 1.2 V, 1,000 cycles):

.. list-table::
   :header-rows: 1

   * - Gate-end sections
     - Net charge (uA)
     - S11 (dB)
     - Worst pair (V)
     - Run time, 500 cycles
   * - res_high_po_0p35
     - 3.60
     - -2.58
     - 1.638
     - 5.5 s
   * - res_xhigh_po_0p35
     - 5.17
     - -2.34
     - 1.651
     - 140 s

The feed works as intended. The gates keep their taps (gate offsets under
0.1 mV) and the charge rises by 1.6 uA, which would meet the 5 uA aim. The
variant is still not adopted, for two reasons. The kit's res_xhigh_po
model computes each segment's value from the voltages across it and to the
substrate, so every run takes about 25 times as long, and an extracted pce
run of 130 to 300 s would take one to two hours, far past the CI budget.
Its temperature coefficient is also lost in ngspice (the kit notes), so the
0 C and 70 C corners would read a room-temperature feed. Fix: none. The
sections stay in res_high_po_0p35.

Margins of the static drive
---------------------------

The revised drive left two aims short on the extracted core: charge at
ss_cold, -8 dBm, 1.2 V of 4.1 uA against 5 uA, and an RF-off drain at
ff_hot, 1.5 V of 430 nA against 400 nA. Each lever was first read by
``make drive-margins`` (study/drive_steps.py, set margins), which simulates
the core's schematic with the drawn core's wiring capacitance at each
step's sizes (doc/drive_margins.csv, wiring of the core at M1 L 0.45 um).
That view reads about 0.5 uA below the extracted core at -8 dBm and 6 nA
below it in drain. Stress is at 0 dBm into 1.2 V.

.. list-table::
   :header-rows: 1

   * - Step
     - Stress tt / ss_cold (V)
     - PCE tt / ss_cold (%)
     - S11 tt (dB)
     - Charge (uA)
     - Drain (nA)
   * - revised
     - 1.908 / 1.935
     - 56.1 / 53.2
     - -12.3
     - 3.60
     - 424
   * - L1 30.5 nH
     - 1.904 / 1.931
     - 54.5 / 51.6
     - -10.8
     - 4.28
     - 424
   * - L1 31 nH
     - 1.902 / 1.929
     - 53.6 / 50.7
     - -10.2
     - 4.31
     - 424
   * - L1 31.5 nH, divider 20 mm
     - 1.899 / 1.926
     - 52.7 / 49.7
     - -9.6
     - 4.12
     - 401
   * - L1 32.5 nH, divider 20 mm
     - 1.894 / 1.921
     - 50.8 / 47.8
     - -8.6
     - 3.21
     - 401
   * - L1 31.5 nH, L2 24 nH, divider 20 mm
     - 1.902 / 1.929
     - 51.9 / 49.2
     - -8.8
     - 4.08
     - 401
   * - L1 31.5 nH, M2 90/0.3 um, divider 20 mm
     - 1.908 / 1.932
     - 52.4 / 49.6
     - -9.5
     - 4.36
     - 438
   * - M1 L 0.5 um
     - 1.907 / 1.957
     - 54.2 / 50.8
     - -11.2
     - 3.44
     - 328
   * - M1 L 0.475 um, L1 30.5 nH
     - 1.903 / 1.936
     - 53.6 / 50.3
     - -10.4
     - 4.07
     - 370
   * - M1 L 0.475 um, L1 30.5 nH, taps 9.3 % apart
     - 1.899 / 1.931
     - 53.6 / 50.4
     - -10.4
     - 4.24
     - 391

Three attempts at the 5 uA aim missed, each recorded here:

1. The feed. res_xhigh_po sections reach 5.17 uA but cannot be simulated
   in the CI budget (above).
2. The match. L1 sets the charge at -8 dBm through the match at the
   rectifier's high input resistance there. The charge peaks near 31 nH at
   4.3 uA on this view and falls again above it, while every nH costs
   about 1.6 points of PCE and 1.5 dB of S11 at 0 dBm.
3. The gate gain and the devices. More L2, a longer M2 or a smaller tap
   separation with the higher L1 each read 3.0 to 4.4 uA, so none lifts the
   charge past the L1 optimum.

The drain aim is met by M1's length. M1 L 0.5 um cuts the drain to 328 nA
and costs 2 points of PCE and 22 mV of stress at ss_cold. A longer divider
(20 mm) cuts only the bias, by 23 nA, and would widen the drawn core by
42 segments. The adopted core has M1 450/0.48 um and L1 30.5 nH. M1 drawn
at 0.475 um did not match its schematic (signoff's LVS found it split into
29 devices), while 0.48 um matched. The adopted core reads on the extracted
core (``signoff sim
signoff/harvester.toml pce --corner tt,ss_cold,ff_hot --at pin_dbm=0,-8 --at
vdd=1.2`` and ``idle --corner ff_hot --at vdd=1.5``):

.. list-table::
   :header-rows: 1

   * - Figure
     - M1 L 0.45 um, L1 29.5 nH
     - M1 L 0.48 um, L1 30.5 nH
   * - Charge, -8 dBm, 1.2 V, tt / ss_cold / ff_hot (uA)
     - 7.8 / 4.1 / 11.3
     - 9.0 / 4.4 / 11.8
   * - RF-off drain, ff_hot, 1.5 V (nA)
     - 430
     - 366
   * - PCE, 0 dBm, 1.2 V, tt / ss_cold / ff_hot (%)
     - 56.3 / 53.5 / 55.1
     - 53.4 / 50.2 / 52.7
   * - S11, 0 dBm, 1.2 V, tt / ss_cold / ff_hot (dB)
     - -12.1 / -11.9 / -10.3
     - -9.9 / -9.5 / -8.8
   * - Stress, 0 dBm, 1.2 V, tt / ss_cold / ff_hot (V)
     - 1.896 / 1.930 / 1.878
     - 1.890 / 1.946 / 1.870

The charge at ss_cold, -8 dBm stays 0.6 uA short of the 5 uA aim, and the
stress at ss_cold, 0 dBm now lies 16 mV above the 1.93 V design target and
34 mV inside the 1.98 V limit. A static drive cannot buy the last 0.6 uA
without one of these figures. A gate gain that falls with input power
would, which is the work of the limiter and the drive compression routes.

Model match at the longer M1
----------------------------

With M1 at 0.48 um and L1 at 30.5 nH (Margins of the static drive) the
model's error against the transistors grew from 2.68 to 4.95 points on the
model_agreement row (ss_cold, -2.5 dBm, 1.2 V, ``make sweep``), against its
5-point limit. The model reads S11 5.4 dB better than the transistors there,
so it misses about 7 points of reflection and reads the PCE high. The error
is largest where the match matters most, from -5 to 0 dBm, and the model
reads high at every corner and cell above -7.5 dBm.

Cause, not yet confirmed by a run: the network block (network_ac) is
linearized at the RF-off operating point, where M1 and M2 are off, and the
device blocks are DC current surfaces. Neither carries the gate-channel
charge of a conducting device, so the model sees less capacitance at gate_p,
gate_n and mid than the transistors do under drive, and places its best
match at a higher L1. The longer M1 has more gate area and raises that
missing charge. Fix: none yet. The row is met with 0.05 points to spare, and
a charge surface for each device in the harmonic balance is the model's next
change.

Routes to the 5 dBm row
-----------------------

Four routes that change the drive with the RF were read on the present core
(doc/studies.rst, Routes to the 5 dBm row, ``make routes``). Each missed at
its first deciding figure, so none was built.

- Route 0, an rf limiter alone. With ideal control, a set point of 1.88 V
  held 1.958 V over the run at ss_cold, 5 dBm into 1.5 V but acted at 0 dBm
  into a 1.2 V cell, whose unlimited pair is 1.946 V at ss_cold, and took
  PCE there below the 40% row. A set point of 1.95 V stayed idle there but
  let the pair reach 2.003 to 2.013 V at 5 dBm into 1.5 V, and every 3 dB
  step overshot the settled pair by 40 to 180 mV. Cause: the window for the
  set point at a 1.2 V cell (1.946 to 1.98 V) is narrower than the loop's
  overshoot, and the best on-chip threshold (the difference of two device
  thresholds) spreads by about 170 mV at that level. A real shunt
  (nfet_05v0_nvt, DC-blocked, bootstrapped gate) also lost the -8 dBm row
  through its idle capacitance. A limiter gated by input power overstressed
  on the ramp of a 1.5 V cell before it engaged (2.2 to 2.3 V) and latched
  at ff_hot, and a set point that follows the cell (1.95 V at 1.2 V, 1.88 V
  at 1.5 V) held every static pair, the worst at 1.980 V, but its 3 dB
  steps reached 2.033 and 2.079 V, and it left about zero charge at ss_cold,
  0 dBm into 1.5 V (an unsettled run). Fix: none in this doubler.
- Route A, varactors in series with CBN and CBP. A free-gate run at ss_cold,
  5 dBm into 1.5 V held 1.960 V over 26,000 cycles but ended discharging the
  cell (-0.09 uA). Cause: each varactor bias step lands about 0.8 of itself
  on its gate and then decays over the gate time constant, so the early
  charge came from a gate offset that does not last, and the settled state
  charges less than the limiter alone. Fix: none.
- Route B, MOS capacitors from each gate to a DC-blocked node near mid. At
  ss_cold, -8 dBm into 1.2 V the cell discharged by 0.13 uA with either
  sizing. Cause: the capacitors never fall below 26 to 34% of their inverted
  value, so they detune the match and L2 branch at rest, and their bias
  lines alone cost 2.0 of the 4.4 uA. A hand bound also shows that M2 gate
  to vbat stays at 2.133 V or more even with gate_n never below mid. Fix:
  none.
- Route C, thick-oxide rectifier devices. After 37 retune points on the
  schematic the best charge at ss_cold, -8 dBm into 1.2 V was 0.009 uA, with
  -0.46 and -2.69 uA at tt and ff_hot. Cause: the thick devices need 0.33 to
  0.50 V more gate drive beyond each rail at -8 dBm, and the feed and L2
  losses grow with the square of the swing that supplies it. Fix: none.
