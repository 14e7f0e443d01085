Studies
=======

The harvester's rows are judged in CI at three corners (tt, ss_cold and
ff_hot) with the gate hold of the benches. Three studies run outside CI,
because together they take well over an hour of simulation: the safe input
power sweep that rates device stress, the shortest benches at the
crossings of the specification's ranges, and the long reference runs that
check the gate hold. You run each one with a make target, and every figure
below names the run that made it and the view of rectifier_core that it
simulated.

The studies use their own configuration, study/harvester.toml, which is kept
outside signoff/ so that CI does not run it. Its ``[library]`` and
``[[cell]]`` entries are the same as those of signoff/harvester.toml, and it
includes the locked signoff/harvester.limits.toml, so ``signoff sim`` judges
the locked rows at every study point (``signoff validate`` accepts it). It
adds six corners for the crossings and the ``reference`` bench
(bench/reference.sp, with a time limit of 120 minutes).

.. list-table::
   :header-rows: 1

   * - Target
     - Study
     - Runs
     - Core time (schematic)
   * - ``make safe-power``
     - stress against input power, 1.2 and 1.5 V cell, tt, ss_cold, ff_hot
     - 114 pce runs, and 12 more for each sweep that is extended
     - 35 min
   * - ``make crossings``
     - four short benches at nine crossings
     - 36
     - 7 min
   * - ``make reference-slow-5dbm``, ``make reference-slow-m8dbm``,
       ``make reference-typical``
     - one held pce run and one 100,000-cycle run without the hold
     - 2 each
     - 15 to 30 min each

``STUDY_JOBS`` sets how many single-core runs go at once (2 by default), and
``SCHEMATIC=1`` simulates the schematic of rectifier_core even where the
configuration gives it a layout. Note that ``signoff sim`` runs the points of
an ``--at`` list in parallel, up to ``-j`` cores, and that ``-j`` defaults to
every core of the machine. The study scripts therefore give every run ``-j
1`` and start their own runs side by side. Each run has its own folder under
build/study_*, and every run is a transient from the DC operating point with
no mismatch sample, so the results repeat exactly.

Safe input power
----------------

The stress row (no 1.8 V device sees more than 1.98 V across two terminals
at inputs up to 5 dBm) is out of reach in this doubler, so the datasheet
rates a safe input power instead. The safe input power of a corner and cell
voltage is the highest point of the grid -4 to 5 dBm, in 0.5 dB steps, that
lies below the first point whose ``stress_v`` exceeds 1.98 V or has no
figure. ``stress_v`` is the pce bench's largest voltage across any two
terminals of M1 or M2 over the whole 1,000-cycle run, RF turn-on included.
Where the lowest grid point already exceeds 1.98 V, the script extends that
sweep down to -10 dBm, the bottom of the specified input range, and rates it
on the longer grid.

A point without a figure is taken as unsafe because the pce bench withholds
every figure of a run whose drift test fails (``not settled`` below), and
its stress is then unknown.

Command (schematic)::

  make safe-power SCHEMATIC=1

It runs, for each corner and cell voltage, ::

  signoff sim study/harvester.toml pce --corner CORNER --at pin_dbm=-4,-3.5,...,5 --at vdd=CELL --samples 0 -j 1 --out build/study_safe_power/CORNER_CELLv --schematic

and, where needed, the same with ``--at pin_dbm=-10,-9.5,...,-4.5``. The
script writes its tables and the exact commands to
build/study_safe_power/safe_power.rst.

Results on the schematic of rectifier_core (runs of ``make safe-power
SCHEMATIC=1``, 150 pce runs, 35 minutes of core time). Every run simulated
the same core netlist, with the well junction cards of spice/harvester.spice
at their first areas (M1's n-well at 460 um2) and without estimated wire
loads. The pair is the terminal pair that sets ``stress_v``.

.. csv-table::
   :header: "Corner", "Cell (V)", "Safe power (dBm)", "Stress there (V)", "Pair", "Next step (dBm)", "Stress there (V)", "Pair"

   "tt", "1.2", "1", "1.977", "M1 gate-vss", "1.5", "1.991", "M1 gate-vss"
   "tt", "1.5", "-8", "1.893", "M2 gate-vbat", "-7.5", "not settled", ""
   "ss_cold", "1.2", "-1", "1.969", "M2 gate-vbat", "-0.5", "1.982", "M2 gate-vbat"
   "ss_cold", "1.5", "-8", "1.940", "M2 gate-vbat", "-7.5", "not settled", ""
   "ff_hot", "1.2", "2", "1.976", "M1 gate-vss", "2.5", "1.990", "M1 gate-vss"
   "ff_hot", "1.5", "-8.5", "1.808", "M2 gate-vbat", "-8", "not settled", ""

With a 1.2 V cell the rating is 1 dBm at tt, -1 dBm at ss_cold and 2 dBm at
ff_hot, so -1 dBm over the three corners. With a 1.5 V cell every point of
the -4 to 5 dBm grid exceeds 1.98 V (2.11 V at -4 dBm, ff_hot), and the
extended sweeps rate it at -8 dBm (tt, ss_cold) and -8.5 dBm (ff_hot). The
pair that sets the rating is M2's gate to vbat at a 1.5 V cell and at
ss_cold, and M1's gate to vss at 1.2 V, tt and ff_hot.

From -7.5 to -5.5 dBm at a 1.5 V cell (and at -8 dBm at ff_hot) the pce
bench gives no figure, because its drift test fails (the cell current moves
0.5% to 2.7% between its two windows, see Long reference runs), so the
rating stops below that gap. Interpolating between the settled points on
either side puts the 1.98 V crossing between about -7.7 dBm (ss_cold) and
-6.5 dBm (ff_hot), so the 1.5 V ratings may be 0.5 to 2 dB low. That is
an estimate from the neighbouring points, not a rating.

The full sweep, ``stress_v`` in volts (``not run`` marks the points below
-4 dBm of sweeps that needed no extension):

.. csv-table::
   :header: "Input (dBm)", "tt 1.2 V", "tt 1.5 V", "ss_cold 1.2 V", "ss_cold 1.5 V", "ff_hot 1.2 V", "ff_hot 1.5 V"

   "-10", "not run", "1.673", "not run", "1.694", "not run", "1.647"
   "-9.5", "not run", "1.728", "not run", "1.751", "not run", "1.697"
   "-9", "not run", "1.783", "not run", "1.812", "not run", "1.750"
   "-8.5", "not run", "1.837", "not run", "1.875", "not run", "1.808"
   "-8", "not run", "1.893", "not run", "1.940", "not run", "not settled"
   "-7.5", "not run", "not settled", "not run", "not settled", "not run", "not settled"
   "-7", "not run", "not settled", "not run", "not settled", "not run", "not settled"
   "-6.5", "not run", "not settled", "not run", "not settled", "not run", "not settled"
   "-6", "not run", "not settled", "not run", "not settled", "not run", "not settled"
   "-5.5", "not run", "not settled", "not run", "not settled", "not run", "2.070"
   "-5", "not run", "2.108", "not run", "2.161", "not run", "2.086"
   "-4.5", "not run", "2.124", "not run", "2.178", "not run", "2.100"
   "-4", "1.850", "2.139", "1.899", "2.192", "1.820", "2.114"
   "-3.5", "1.861", "2.153", "1.910", "2.206", "1.832", "2.127"
   "-3", "1.873", "2.166", "1.922", "2.220", "1.844", "2.141"
   "-2.5", "1.885", "2.179", "1.933", "2.233", "1.856", "2.155"
   "-2", "1.898", "2.193", "1.945", "2.246", "1.868", "2.169"
   "-1.5", "1.910", "2.207", "1.957", "2.260", "1.881", "2.183"
   "-1", "1.923", "2.221", "1.969", "2.274", "1.894", "2.198"
   "-0.5", "1.936", "2.236", "1.982", "2.289", "1.907", "2.213"
   "0", "1.949", "2.250", "1.996", "2.304", "1.921", "2.227"
   "0.5", "1.963", "2.265", "2.010", "2.320", "1.934", "2.242"
   "1", "1.977", "2.280", "2.025", "2.337", "1.948", "2.257"
   "1.5", "1.991", "2.295", "2.040", "2.353", "1.962", "2.272"
   "2", "2.005", "2.310", "2.057", "2.371", "1.976", "2.287"
   "2.5", "2.019", "2.325", "2.074", "2.390", "1.990", "2.301"
   "3", "2.034", "2.341", "2.093", "2.409", "2.004", "2.317"
   "3.5", "2.049", "2.357", "2.112", "2.429", "2.018", "2.332"
   "4", "2.064", "2.380", "2.134", "2.451", "2.033", "2.348"
   "4.5", "2.081", "2.404", "2.155", "2.474", "2.047", "2.366"
   "5", "2.106", "2.429", "2.176", "2.498", "2.066", "2.393"

The sweep on the extracted core has not been run yet.

Crossings
---------

Each crossing runs the shortest benches once: the pce bench at 0 dBm and a
1.2 V cell, at 5 dBm and a 1.5 V cell (for stress), and at -8 dBm and a
1.2 V cell, and the idle bench at a 1.5 V cell. ``ff at 1.2 V`` runs all four
with a 1.2 V cell, so its 0 dBm and -8 dBm points repeat those that CI runs
at ff_hot. The crossings that change only the temperature of a
locked corner use that corner with ``--at temp=T``, and the others use the
corners of study/harvester.toml.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and option
     - Transistors
     - Poly and MIM
     - Temperature
   * - ss at 70 C
     - ss_cold, ``--at temp=70``
     - ss
     - high
     - 70 C
   * - ff at 0 C
     - ff_hot, ``--at temp=0``
     - ff
     - low
     - 0 C
   * - ff at 1.2 V
     - ff_hot, every bench at ``--at vdd=1.2``
     - ff
     - low
     - 70 C
   * - sf at 27 C
     - sf
     - sf
     - typical
     - 27 C
   * - fs at 27 C
     - fs
     - fs
     - typical
     - 27 C
   * - tt, high passives
     - tt_passives_high
     - tt
     - high
     - 27 C
   * - tt, low passives
     - tt_passives_low
     - tt
     - low
     - 27 C
   * - ss at 0 C, low passives
     - ss_cold_passives_low
     - ss
     - low
     - 0 C
   * - ff at 70 C, high passives
     - ff_hot_passives_high
     - ff
     - high
     - 70 C

Every row of the locked table that applies to a bench point is judged there
by ``signoff sim``, with the row's own limit. The drain and bias rows are
specified at ff_hot and at tt alone, each as its worst case, so a crossing
that misses them would show that premise wrong. The tighter S11 row (-8 dB)
is specified at tt alone and is not held here.

.. list-table::
   :header-rows: 1

   * - Bench point
     - Rows and limits
   * - pce, 0 dBm, 1.2 V
     - pce_0dbm (40% or more), charge (0 uA or more), s11_0dbm (-6 dB or
       less)
   * - pce, 5 dBm, 1.5 V
     - charge (0 uA or more), stress_5dbm (1.98 V or less)
   * - pce, -8 dBm, 1.2 V
     - charge_m8dbm (0 uA or more)
   * - idle, 1.5 V
     - drain_rf_off (500 nA or less), bias_current (200 nA or less)

Command (schematic)::

  make crossings SCHEMATIC=1

It runs, for each crossing and bench point, ::

  signoff sim study/harvester.toml BENCH --corner CORNER [--at temp=T] --at vdd=CELL [--at pin_dbm=P] --samples 0 -j 1 --out build/study_crossings/NAME --schematic

and writes the tables, the exact commands and each missed row's figure to
build/study_crossings/crossings.rst.

Results on the schematic of rectifier_core (36 runs, 7 minutes of core time,
the same core netlist as the safe input power sweep). The bias column of a
pce run is the bias current with RF on.

.. csv-table::
   :header: "Crossing", "Bench", "PCE (%)", "Cell current (uA)", "S11 (dB)", "Stress (V)", "Drain (nA)", "Bias (nA)", "Missed"

   "ss at 70 C", "pce 0 dBm, 1.2 V", "53.28", "444.00", "-11.44", "1.986", "", "82.2", ""
   "ss at 70 C", "pce 5 dBm, 1.5 V", "46.36", "977.38", "-6.25", "2.457", "", "102.8", "stress_5dbm"
   "ss at 70 C", "pce -8 dBm, 1.2 V", "no figure", "no figure", "no figure", "no figure", "", "no figure", "charge_m8dbm (not measured)"
   "ss at 70 C", "idle, 1.5 V", "", "", "", "", "110.8", "102.8", ""
   "ff at 0 C", "pce 0 dBm, 1.2 V", "54.38", "453.19", "-10.96", "1.915", "", "106.5", ""
   "ff at 0 C", "pce 5 dBm, 1.5 V", "47.25", "996.10", "-6.19", "2.399", "", "133.2", "stress_5dbm"
   "ff at 0 C", "pce -8 dBm, 1.2 V", "no figure", "no figure", "no figure", "no figure", "", "no figure", "charge_m8dbm (not measured)"
   "ff at 0 C", "idle, 1.5 V", "", "", "", "", "136.4", "133.2", ""
   "ff at 1.2 V", "pce 0 dBm, 1.2 V", "53.85", "448.80", "-10.51", "1.921", "", "102.7", ""
   "ff at 1.2 V", "pce 5 dBm, 1.2 V", "38.09", "1003.80", "-4.99", "2.066", "", "102.7", "stress_5dbm"
   "ff at 1.2 V", "pce -8 dBm, 1.2 V", "no figure", "no figure", "no figure", "no figure", "", "no figure", "charge_m8dbm (not measured)"
   "ff at 1.2 V", "idle, 1.2 V", "", "", "", "", "254.6", "102.7", ""
   "sf at 27 C", "pce 0 dBm, 1.2 V", "52.77", "439.78", "-11.87", "1.995", "", "92.8", ""
   "sf at 27 C", "pce 5 dBm, 1.5 V", "46.82", "986.97", "-6.42", "2.505", "", "115.9", "stress_5dbm"
   "sf at 27 C", "pce -8 dBm, 1.2 V", "no figure", "no figure", "no figure", "no figure", "", "no figure", "charge_m8dbm (not measured)"
   "sf at 27 C", "idle, 1.5 V", "", "", "", "", "116.6", "115.9", ""
   "fs at 27 C", "pce 0 dBm, 1.2 V", "52.94", "441.19", "-10.85", "1.972", "", "92.8", ""
   "fs at 27 C", "pce 5 dBm, 1.5 V", "45.50", "959.28", "-5.93", "2.428", "", "115.9", "stress_5dbm"
   "fs at 27 C", "pce -8 dBm, 1.2 V", "no figure", "no figure", "no figure", "no figure", "", "no figure", "charge_m8dbm (not measured)"
   "fs at 27 C", "idle, 1.5 V", "", "", "", "", "131.3", "115.9", ""
   "tt, high passives", "pce 0 dBm, 1.2 V", "53.92", "449.36", "-11.06", "1.956", "", "81.5", ""
   "tt, high passives", "pce 5 dBm, 1.5 V", "46.83", "987.21", "-6.11", "2.420", "", "101.8", "stress_5dbm"
   "tt, high passives", "pce -8 dBm, 1.2 V", "no figure", "no figure", "no figure", "no figure", "", "no figure", "charge_m8dbm (not measured)"
   "tt, high passives", "idle, 1.5 V", "", "", "", "", "105.0", "101.8", ""
   "tt, low passives", "pce 0 dBm, 1.2 V", "53.64", "446.99", "-11.41", "1.943", "", "108.8", ""
   "tt, low passives", "pce 5 dBm, 1.5 V", "46.94", "989.47", "-6.38", "2.441", "", "136.1", "stress_5dbm"
   "tt, low passives", "pce -8 dBm, 1.2 V", "no figure", "no figure", "no figure", "no figure", "", "no figure", "charge_m8dbm (not measured)"
   "tt, low passives", "idle, 1.5 V", "", "", "", "", "139.2", "136.0", ""
   "ss at 0 C, low passives", "pce 0 dBm, 1.2 V", "51.64", "430.34", "-12.29", "2.005", "", "114.0", ""
   "ss at 0 C, low passives", "pce 5 dBm, 1.5 V", "46.62", "982.81", "-6.67", "2.516", "", "142.4", "stress_5dbm"
   "ss at 0 C, low passives", "pce -8 dBm, 1.2 V", "no figure", "no figure", "no figure", "no figure", "", "no figure", "charge_m8dbm (not measured)"
   "ss at 0 C, low passives", "idle, 1.5 V", "", "", "", "", "142.5", "142.4", ""
   "ff at 70 C, high passives", "pce 0 dBm, 1.2 V", "54.21", "451.75", "-10.00", "1.938", "", "76.9", ""
   "ff at 70 C, high passives", "pce 5 dBm, 1.5 V", "45.57", "960.66", "-5.66", "2.401", "", "96.1", "stress_5dbm"
   "ff at 70 C, high passives", "pce -8 dBm, 1.2 V", "no figure", "no figure", "no figure", "no figure", "", "no figure", "charge_m8dbm (not measured)"
   "ff at 70 C, high passives", "idle, 1.5 V", "", "", "", "", "282.9", "96.1", ""

Two rows miss, at every crossing:

- stress_5dbm, 2.07 V (ff at 1.2 V) to 2.52 V (ss at 0 C with low
  passives). The row is out of reach in this doubler and is pending, as the
  safe input power above shows.
- charge_m8dbm is not measured, because the pce bench at -8 dBm prints no
  figure at any crossing. Its drift test fails: the cell current moves by
  0.6% (ff at 70 C, high passives) to 2.3% (ss at 0 C, low passives) between
  the two windows, against 0.5% allowed. The same happens at tt, ss_cold and
  ff_hot in the locked table on this schematic (0.8%, 1.9% and 1.5%).

The -8 dBm rows are therefore not signed off at the crossings. The cell
still charges at each of them, as the window means show
(``python3 study/release_step.py RUN_FOLDER``, run by hand on each -8 dBm
folder of ``make crossings``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Held window (uA)
     - Released window (uA)
     - Step
   * - ss at 70 C
     - 19.83
     - 20.05
     - 1.10%
   * - ff at 0 C
     - 11.81
     - 12.04
     - 1.97%
   * - ff at 1.2 V
     - 27.72
     - 27.94
     - 0.79%
   * - sf at 27 C
     - 17.31
     - 17.53
     - 1.24%
   * - fs at 27 C
     - 19.35
     - 19.57
     - 1.14%
   * - tt, high passives
     - 17.52
     - 17.75
     - 1.33%
   * - tt, low passives
     - 12.31
     - 12.52
     - 1.74%
   * - ss at 0 C, low passives
     - 6.43
     - 6.58
     - 2.39%
   * - ff at 70 C, high passives
     - 34.34
     - 34.54
     - 0.60%

The step is about 0.2 uA everywhere, so it fails the drift test wherever the
cell current is small. Its cause is described under Long reference runs.

Two figures lie close to a limit without a row to miss: ``stress_v`` at
0 dBm and 1.2 V reaches 1.986 V at ss at 70 C, 1.995 V at sf and 2.005 V at
ss at 0 C with low passives (the stress row is specified at 5 dBm), and S11
at 5 dBm is -5.0 to -6.7 dB (the S11 rows are specified at 0 dBm).

The crossings on the extracted core have not been run yet.

Long reference runs
-------------------

The benches hold each gate at its operating point and release it 110 cycles
before the end, because a free gate settles through megohms over many
thousands of cycles. A long run without the hold shows whether the held
1,000-cycle bench reads the efficiency of full settling, within 0.5 points.
The reference bench (bench/reference.sp) is the pce bench without the hold,
with the cycle count as the parameter ``cycles``. It prints
``free_gate_pce_pct`` from the last 100 cycles, and a trace of the 100-cycle
means of efficiency and of both gate offsets at every twentieth of the run.

Each target first runs the held pce bench at the point, then the reference
on one core::

  make reference-typical      # tt, 0 dBm, 1.2 V
  make reference-slow-5dbm    # ss_cold, 5 dBm, 1.5 V
  make reference-slow-m8dbm   # ss_cold, -8 dBm, 1.2 V

which run ::

  signoff sim study/harvester.toml pce --corner CORNER --at pin_dbm=P --at vdd=CELL --samples 0 -j 1 --out build/study_reference_NAME_held
  signoff sim study/harvester.toml reference --corner CORNER --at pin_dbm=P --at vdd=CELL --at cycles=100000 --samples 0 -j 1 --out build/study_reference_NAME

The reference uses the corner's own models and passives through ``signoff
sim``. ``make reference`` still runs the deck by hand at tt with its default
of 50,000 cycles.

Cycle count
~~~~~~~~~~~

The design estimate of the gate time constant is about 10,000 cycles at tt
(5 Mohm into 2.2 pF). At ss_cold the poly resistors are 14% and the MIM
capacitors 12% above typical, so about 12,500 cycles were expected there.
The runs take 100,000 cycles, the most that the measurement include accepts,
which is eight such time constants. The traces measure it: a fit of one
exponential to each gate's trace from 5,000 to 60,000 cycles gives 13,000 to
20,000 cycles at tt and at ss_cold, -8 dBm. 100,000 cycles are therefore
five to seven time constants, and over the last 40,000 cycles the efficiency
moves by 0.001 points (tt), 0.006 points (ss_cold, 5 dBm) and 0.013 points
(ss_cold, -8 dBm).

Results
~~~~~~~

Schematic of rectifier_core, the same core netlist as the two studies above.

.. list-table::
   :header-rows: 1

   * - Point
     - Held pce bench, 1,000 cycles
     - Free gates, 100,000 cycles
     - Apart
     - Gate offsets at the end (gate_n, gate_p)
     - Reference run time
   * - tt, 0 dBm, 1.2 V
     - 53.79%
     - 53.75%
     - 0.04 points
     - -6.6, -12.8 mV
     - 24.3 min
   * - ss_cold, 5 dBm, 1.5 V
     - 46.50%
     - 46.51%
     - 0.01 points
     - -2.8, -9.3 mV
     - 25.8 min
   * - ss_cold, -8 dBm, 1.2 V
     - no figure (drift 1.88%)
     - 7.69%
     - see below
     - -2.1, -4.4 mV
     - 14.7 min

The first long run, from ``make reference`` on an earlier schematic (with
estimated wire loads in the core) at tt, 0 dBm, 1.2 V and 50,000 cycles,
read 52.01% with free gates against 52.34% from the held bench, 0.33 points
apart, with the gates 19 and 36 mV below their operating points (Design
failures, Long reference run).

At tt and at ss_cold, 5 dBm, the held bench reads within 0.05 points of full
settling. At ss_cold, -8 dBm, the held bench prints no figure on this
schematic, so the check fails there as a bench result, although both of its
windows lie within 0.1 points of the free run (7.64% held and 7.78%
released, see Release step at -8 dBm below).

The free gates end a few millivolts below their operating points at every
point, so the reference's own gate test fails and it prints ``pce_pct`` as
nan. The kit's MOS models have no gate current (igcmod = igbmod = 0), so a
mean gate current in a transient is numerical, and a free gate drifts in
simulation where a silicon gate would not. ``free_gate_pce_pct`` is
therefore the figure to compare. At ss_cold, 5 dBm, the gate means move
little during turn-on (under 2 mV at 5,000 cycles) and then wander by a few
millivolts with the time step, while the efficiency stays within 0.02 points
over the whole run.

Release step at -8 dBm
~~~~~~~~~~~~~~~~~~~~~~

At -8 dBm the cell current rises by about 0.2 uA when the hold is released,
at every corner and crossing, while both gate means stay within 0.1 mV. At
ss_cold that is 1.9% of 10.1 uA, enough to fail the 0.5% drift test.
study/release_step.py reruns a copy of a deck that ``signoff sim``
generated, prints the cell current of both windows, and can keep the hold to
the end or slow the hold's sense low-pass. Run on the held ss_cold run
(``python3 study/release_step.py
build/study_reference_m8dbm_held/spec/pce/ss_cold_pin_dbm_-8.0_vdd_1.2``,
with the option shown), it places the cause in the hold itself:

.. list-table::
   :header-rows: 1

   * - Option
     - First window
     - Last window
     - Drift test
   * - none (sense low-pass 10 kohm and 1 pF)
     - 7.64%
     - 7.78%
     - fails, 1.88%
   * - ``--keep-hold``
     - 7.63%
     - 7.63%
     - passes, 0.003%
   * - ``--sense 10p``
     - 7.76%
     - 7.78%
     - passes, 0.21%, prints 7.78%

The hold's 9-cycle sense low-pass passes about 2% of the gate swing at
915 MHz, so the hold loads each gate slightly at RF while it acts. Near
the conduction edge at -8 dBm that load lowers the cell current by about 2%,
and the release then shows up as drift. A slower sense filter removes the
step, and the figure it reads (7.78%) lies 0.09 points from the free run.
bench/measure.inc is not changed here.

The efficiency at this point is low on the present schematic. The circuit
as it stood before the core lost its estimated wire loads and its well
capacitance read 20.5% here with the hold, settled (drift 0.12%, S11
-5.1 dB, held pce bench through ``signoff sim``), while the run with
``--keep-hold`` reads S11 of -2.3 dB now. The match was tuned with those
capacitances in place, and the extracted core is expected to restore
them.
