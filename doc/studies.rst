Studies
=======

The harvester's rows are judged in CI at three corners (tt, ss_cold and
ff_hot), on the extracted rectifier core and with the gate hold of the
benches. The studies below run outside CI, because together they take
several hours of simulation: the safe input power sweep that rates device
stress, the shortest benches at the crossings of the specification's ranges,
the long reference runs that check the gate hold, the input power sweep with
the drain under weak RF, the loss split, the limiter set point and the routes
to the 5 dBm row. You run
each one with a make target. Every figure below names the run that made it, the view of
rectifier_core that it simulated (extracted or schematic) and the design it
belongs to.

Designs
-------

Two designs appear in this record.

.. list-table::
   :header-rows: 1

   * - Design
     - L1
     - Gate hold sense
     - rectifier_core
     - Studies run on it
   * - present
     - 30.5 nH (31 nH on the first release)
     - two low-pass sections of 10 kohm and 1 pF
     - drawn by ``make layout`` and simulated extracted (capacitance only), or
       its schematic with ``--schematic``, with the well junction cards of
       spice/harvester.spice at the drawn areas
     - crossings and safe input power, extracted and schematic; long
       reference at ss_cold, -8 dBm, schematic and extracted; input power
       sweep, loss split and limiter set point, extracted
   * - superseded
     - 38 nH
     - one low-pass section of 10 kohm and 1 pF
     - schematic, with the well junction cards at their first areas (M1's
       n-well at 460 um2)
     - long references at tt, 0 dBm and at ss_cold, 5 dBm

L1 went from 38 to 31 nH because the extracted core's capacitance detuned
the match. The schematic of the present design lacks that capacitance, so
there the match is detuned the other way. At 0 and 5 dBm the two views
differ by up to 8 points of PCE (see Crossings), but at -8 dBm the
schematic does not charge the cell. At ss_cold and 1.2 V the held pce bench
reads S11 of -0.77 dB and PCE of -0.07% on the schematic (``make
reference-slow-m8dbm``), against -3.24 dB and 9.57% on the extracted core
(see Long reference runs). The rows are judged on the extracted core, and
the schematic runs are kept to show how far the two views are apart. The
crossings and safe input power tables of the superseded design, all on its
schematic, were replaced by those below, because they described an L1, a
gate hold and well junction cards that the present design no longer has.

Running the studies
-------------------

The studies use their own configuration, study/harvester.toml, which is kept
outside signoff/ so that CI does not run it. Its ``[library]`` and
``[[cell]]`` entries are the same as those of signoff/harvester.toml, so
rectifier_core is simulated extracted unless you ask for its schematic, and
it includes the locked signoff/harvester.limits.toml, so ``signoff sim``
judges the locked rows at every study point. It adds six corners for the
crossings and the ``reference`` bench (bench/reference.sp, with a time limit
of 120 minutes).

.. list-table::
   :header-rows: 1

   * - Target
     - Study
     - Runs
     - Core time, extracted
     - Core time, schematic
   * - ``make safe-power``
     - stress against input power, 1.2 and 1.5 V cell, tt, ss_cold, ff_hot
     - 114 pce runs, and 12 more for each sweep that is extended
     - 67 min (42 runs, stopped early)
     - 32 min (150 runs)
   * - ``make crossings``
     - four short benches at nine crossings
     - 36
     - 54 min
     - 7 min
   * - ``make reference-slow-m8dbm``, ``make reference-slow-5dbm``,
       ``make reference-typical``
     - one held pce run and one 100,000-cycle run without the hold, both on
       the schematic
     - 2 each
     - not run
     - 14 to 26 min each
   * - ``make stress-attempts``
     - the stress attempts, each on a patched copy (records in doc/stress)
     - 40
     - 76 min (38 min of wall time, two at once)
     - not run
   * - ``make routes``
     - the four routes to the 5 dBm row, each on the core's pins (records in
       doc/routes and Routes to the 5 dBm row below)
     - about 160 pce runs, one 26,000-cycle run and a few small decks
     - about 300 min (route C on the schematic, 12 min of it)
     - route C only

The variables of these targets are:

- ``SCHEMATIC=1`` simulates the schematic of rectifier_core. The results go
  to build/study_safe_power_schematic and build/study_crossings_schematic,
  and without it to build/study_safe_power_extracted and
  build/study_crossings_extracted.
- ``STOP_ABOVE=1`` runs each safe power sweep one point at a time from its
  bottom and ends it at its first point above 1.98 V. The rating needs no
  point above that one, so this saves most of the extracted sweep.
- ``STUDY_JOBS`` sets how many single-core runs go at once (2 by default).

Note that ``signoff sim`` runs the points of an ``--at`` list in parallel,
up to ``-j`` cores, and that ``-j`` defaults to every core of the machine.
The study scripts therefore give every run ``-j 1`` and start their own runs
side by side. Each run has its own folder, and every run is a transient from
the DC operating point with no mismatch sample, so the results repeat
exactly. An extracted pce run takes about 90 s of one core (up to 130 s
while eight runs share the machine), a schematic one about 15 s.

The scripts read each run's figures from its spec/values.csv, and the
figures that no row uses (the terminal pairs, bias and drift) from the
bench's own ``name = value`` lines in each run.log. A missing or garbled file
fails the study (tests/test_runs.py). In the extracted runs ``signoff sim``
still words its verdicts as "met on the schematic" and values.csv gives
"schematic" as the netlist, because lmatch and the coil have no layout. The
scripts therefore read the view from the netlists folder of the run, which
holds rectifier_core.schematic.spice only with ``--schematic``. A study's
"missed" means that a figure lies outside the locked bound of its row.

Safe input power
----------------

The stress row (no 1.8 V device sees more than 1.98 V across two terminals
at inputs up to 5 dBm) is out of reach in this doubler, so the datasheet
rates a safe input power instead. The safe input power of a corner and cell
voltage is the highest point of the grid -4 to 5 dBm, in 0.5 dB steps, that
lies below the first point whose ``stress_v`` exceeds 1.98 V or has no
figure. ``stress_v`` is the pce bench's largest voltage across any two
terminals of M1 or M2 over the whole 1,000-cycle run, RF turn-on included,
with each gate held at its operating point, so it reads the settled gate
levels and not a turn-on from RF off.
Where the lowest grid point already exceeds 1.98 V, the script extends that
sweep down to -10 dBm, the bottom of the specified input range, and rates it
on the longer grid. A point without a figure counts as unsafe, because its
stress is then unknown.

Commands::

  make safe-power STOP_ABOVE=1 STUDY_JOBS=5     # extracted, stopped early
  make safe-power SCHEMATIC=1 STUDY_JOBS=3      # schematic, whole grid

The extracted sweep runs, for each corner, cell voltage and input power in
turn, ::

  signoff sim study/harvester.toml pce --corner CORNER --at pin_dbm=P --at vdd=CELL --samples 0 -j 1 --out build/study_safe_power_extracted/CORNER_CELLv_Pdbm

and the schematic sweep runs, for each corner and cell voltage, ::

  signoff sim study/harvester.toml pce --corner CORNER --at pin_dbm=-4,-3.5,...,5 --at vdd=CELL --samples 0 -j 1 --out build/study_safe_power_schematic/CORNER_CELLv --schematic

with the same command at ``--at pin_dbm=-10,-9.5,...,-4.5`` for every sweep
that needs the extension. The script writes its tables and the exact
commands to safe_power.rst in its folder.

Extracted core
~~~~~~~~~~~~~~

Present design (M1 450/0.48 um, L1 30.5 nH), runs of ``make safe-power
STOP_ABOVE=1 STUDY_JOBS=6`` (75 pce runs, 211 min of core time, 53 min of
wall time on a machine shared with other jobs). Every sweep stopped at its
first point above 1.98 V, so the points above it were not run. The pair is
the terminal pair that sets ``stress_v``.

.. csv-table::
   :header: "Corner", "Cell (V)", "Safe power (dBm)", "Stress there (V)", "Pair", "Next step (dBm)", "Stress there (V)", "Pair"

   "tt", "1.2", "3", "1.975", "M2 gate-vbat", "3.5", "1.999", "M2 gate-vbat"
   "tt", "1.5", "-6", "1.972", "M1 gate-vss", "-5.5", "1.997", "M1 gate-vss"
   "ss_cold", "1.2", "0.5", "1.963", "M2 gate-vbat", "1", "1.980", "M2 gate-vbat"
   "ss_cold", "1.5", "-7", "1.937", "M2 gate-vbat", "-6.5", "1.980", "M2 gate-vbat"
   "ff_hot", "1.2", "3.5", "1.971", "M1 gate-vss", "4", "1.991", "M1 gate-vss"
   "ff_hot", "1.5", "-6", "1.959", "M1 gate-vss", "-5.5", "1.982", "M1 gate-vss"

The sweep, ``stress_v`` in volts. ``not run`` marks the points above the
first one over 1.98 V and the points below -4 dBm of sweeps that needed no
extension. No sweep ran the points from -5 to -4.5 dBm, so those lines are
left out.

.. csv-table::
   :header: "Input (dBm)", "tt 1.2 V", "tt 1.5 V", "ss_cold 1.2 V", "ss_cold 1.5 V", "ff_hot 1.2 V", "ff_hot 1.5 V"

   "-10", "not run", "1.581", "not run", "1.590", "not run", "1.569"
   "-9.5", "not run", "1.634", "not run", "1.643", "not run", "1.621"
   "-9", "not run", "1.687", "not run", "1.699", "not run", "1.678"
   "-8.5", "not run", "1.743", "not run", "1.759", "not run", "1.736"
   "-8", "not run", "1.798", "not run", "1.820", "not run", "1.794"
   "-7.5", "not run", "1.852", "not run", "1.882", "not run", "1.850"
   "-7", "not run", "1.902", "not run", "1.937", "not run", "1.895"
   "-6.5", "not run", "1.942", "not run", "1.980", "not run", "1.930"
   "-6", "not run", "1.972", "not run", "not run", "not run", "1.959"
   "-5.5", "not run", "1.997", "not run", "not run", "not run", "1.982"
   "-4", "1.787", "2.053", "1.819", "2.093", "1.768", "2.038"
   "-3.5", "1.800", "not run", "1.834", "not run", "1.781", "not run"
   "-3", "1.812", "not run", "1.849", "not run", "1.793", "not run"
   "-2.5", "1.825", "not run", "1.865", "not run", "1.806", "not run"
   "-2", "1.838", "not run", "1.880", "not run", "1.818", "not run"
   "-1.5", "1.851", "not run", "1.896", "not run", "1.831", "not run"
   "-1", "1.863", "not run", "1.912", "not run", "1.844", "not run"
   "-0.5", "1.877", "not run", "1.929", "not run", "1.857", "not run"
   "0", "1.890", "not run", "1.946", "not run", "1.870", "not run"
   "0.5", "1.903", "not run", "1.963", "not run", "1.884", "not run"
   "1", "1.916", "not run", "1.980", "not run", "1.897", "not run"
   "1.5", "1.929", "not run", "not run", "not run", "1.911", "not run"
   "2", "1.943", "not run", "not run", "not run", "1.925", "not run"
   "2.5", "1.956", "not run", "not run", "not run", "1.940", "not run"
   "3", "1.975", "not run", "not run", "not run", "1.955", "not run"
   "3.5", "1.999", "not run", "not run", "not run", "1.971", "not run"
   "4", "not run", "not run", "not run", "not run", "1.991", "not run"

Every pair at a 1.2 V cell now stays at or below 1.98 V up to 0.5 dBm at
every corner (up to 3 dBm at tt and 3.5 dBm at ff_hot), against -3.5 dBm on
the first release. At a 1.5 V cell the rating rises from -8.5 to -7 dBm, so
the 5 dBm row stays out of reach there by 12 dB. The figure at ss_cold,
1 dBm, 1.2 V reads 1.980 V and counts as above the limit, because the
printed value is rounded.

The first release's core (L1 31 nH, L2 29 nH, M1 360/0.35 um, taps 1.5%
apart) rated -1, -3.5 and 0 dBm at a 1.2 V cell and -8, -8.5 and -7.5 dBm at
a 1.5 V cell (tt, ss_cold, ff_hot, ``make safe-power STOP_ABOVE=1``, 42 pce
runs).

Schematic
~~~~~~~~~

The first release's design, runs of ``make safe-power SCHEMATIC=1
STUDY_JOBS=3`` (150 pce runs, 32 min of core time, 11 min of wall time).
Every point of the grid and of the extensions was run. This sweep was not
rerun on the present design.

.. csv-table::
   :header: "Corner", "Cell (V)", "Safe power (dBm)", "Stress there (V)", "Pair", "Next step (dBm)", "Stress there (V)", "Pair"

   "tt", "1.2", "0.5", "1.973", "M1 gate-vss", "1", "1.989", "M1 gate-vss"
   "tt", "1.5", "-4.5", "1.978", "M2 gate-vbat", "-4", "2.032", "M1 gate-vss"
   "ss_cold", "1.2", "-0.5", "1.978", "M2 gate-vbat", "0", "1.997", "M2 gate-vbat"
   "ss_cold", "1.5", "-5", "1.966", "M2 gate-vbat", "-4.5", "2.029", "M2 gate-vbat"
   "ff_hot", "1.2", "1.5", "1.978", "M1 gate-vss", "2", "1.992", "M1 gate-vss"
   "ff_hot", "1.5", "-5", "1.918", "M1 gate-vss", "-4.5", "1.988", "M1 gate-vss"

The whole sweep, ``stress_v`` in volts (``not run`` marks the points below
-4 dBm of sweeps that needed no extension):

.. csv-table::
   :header: "Input (dBm)", "tt 1.2 V", "tt 1.5 V", "ss_cold 1.2 V", "ss_cold 1.5 V", "ff_hot 1.2 V", "ff_hot 1.5 V"

   "-10", "not run", "1.413", "not run", "1.428", "not run", "1.429"
   "-9.5", "not run", "1.454", "not run", "1.469", "not run", "1.454"
   "-9", "not run", "1.496", "not run", "1.513", "not run", "1.482"
   "-8.5", "not run", "1.542", "not run", "1.559", "not run", "1.525"
   "-8", "not run", "1.589", "not run", "1.608", "not run", "1.571"
   "-7.5", "not run", "1.640", "not run", "1.660", "not run", "1.618"
   "-7", "not run", "1.693", "not run", "1.715", "not run", "1.665"
   "-6.5", "not run", "1.748", "not run", "1.773", "not run", "1.714"
   "-6", "not run", "1.805", "not run", "1.834", "not run", "1.771"
   "-5.5", "not run", "1.861", "not run", "1.899", "not run", "1.841"
   "-5", "not run", "1.917", "not run", "1.966", "not run", "1.918"
   "-4.5", "not run", "1.978", "not run", "2.029", "not run", "1.988"
   "-4", "1.816", "2.032", "1.847", "2.082", "1.805", "2.040"
   "-3.5", "1.840", "2.079", "1.869", "2.123", "1.824", "2.078"
   "-3", "1.860", "2.115", "1.889", "2.155", "1.841", "2.108"
   "-2.5", "1.878", "2.144", "1.908", "2.182", "1.858", "2.133"
   "-2", "1.895", "2.169", "1.926", "2.205", "1.873", "2.155"
   "-1.5", "1.911", "2.190", "1.943", "2.228", "1.888", "2.176"
   "-1", "1.927", "2.211", "1.961", "2.249", "1.903", "2.196"
   "-0.5", "1.942", "2.230", "1.978", "2.270", "1.918", "2.215"
   "0", "1.958", "2.249", "1.997", "2.291", "1.933", "2.233"
   "0.5", "1.973", "2.267", "2.015", "2.313", "1.948", "2.251"
   "1", "1.989", "2.285", "2.035", "2.335", "1.962", "2.268"
   "1.5", "2.005", "2.304", "2.055", "2.358", "1.978", "2.285"
   "2", "2.021", "2.321", "2.076", "2.381", "1.992", "2.302"
   "2.5", "2.037", "2.339", "2.098", "2.405", "2.007", "2.319"
   "3", "2.054", "2.361", "2.123", "2.430", "2.022", "2.336"
   "3.5", "2.075", "2.388", "2.149", "2.457", "2.039", "2.354"
   "4", "2.102", "2.417", "2.173", "2.486", "2.067", "2.385"
   "4.5", "2.130", "2.447", "2.196", "2.512", "2.097", "2.417"
   "5", "2.156", "2.477", "2.219", "2.538", "2.128", "2.449"

Rating
~~~~~~

The rating of the present design comes from the extracted core, as the
worst of the three corners at each cell voltage: 0.5 dBm at a 1.2 V cell
and -7 dBm at a 1.5 V cell, both at ss_cold with M2's gate to vbat setting
it (1.963 and 1.937 V). The schematic sweep was not rerun on the present
design.

On the first release the extracted core rated -3.5 and -8.5 dBm and the
schematic -0.5 and -5 dBm, so a rating taken from the schematic would have
been 3 to 3.5 dB optimistic.

Crossings
---------

Each crossing runs the shortest benches once: the pce bench at 0 dBm and a
1.2 V cell, at 5 dBm and a 1.5 V cell (for stress), and at -8 dBm and a
1.2 V cell, and the idle bench at a 1.5 V cell. ``ff at 1.2 V`` runs all four
with a 1.2 V cell, so its 0 dBm and -8 dBm points repeat those that CI runs
at ff_hot. The crossings that change only the temperature of a locked corner
use that corner with ``--at temp=T``, and the others use the corners of
study/harvester.toml.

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

Commands::

  make crossings STUDY_JOBS=4                  # extracted
  make crossings SCHEMATIC=1 STUDY_JOBS=2      # schematic

They run, for each crossing and bench point, ::

  signoff sim study/harvester.toml BENCH --corner CORNER [--at temp=T] --at vdd=CELL [--at pin_dbm=P] --samples 0 -j 1 --out build/study_crossings_VIEW/NAME [--schematic]

and write the tables, the exact commands and each missed row's figure to
crossings.rst in their folder.

Results of the present design (M1 450/0.48 um, L1 30.5 nH, extracted core,
``make crossings STUDY_JOBS=2``, 36 runs, 73 min of core time). The bias
column of a pce run is the bias current with RF on. The schematic view was
not rerun on this core.

.. csv-table::
   :header: "Crossing", "Bench", "PCE (%)", "Cell current (uA)", "S11 (dB)", "Stress (V)", "Drain (nA)", "Bias (nA)", "Missed"

   "ss at 70 C", "pce 0 dBm, 1.2 V", "51.41", "428.43", "-8.97", "1.918", "", "67.0", ""
   "ss at 70 C", "pce 5 dBm, 1.5 V", "45.45", "958.07", "-5.63", "2.412", "", "83.7", "stress_5dbm (missed)"
   "ss at 70 C", "pce -8 dBm, 1.2 V", "6.19", "8.18", "-2.82", "1.618", "", "67.0", ""
   "ss at 70 C", "idle, 1.5 V", "", "", "", "", "97.2", "83.8", ""
   "ff at 0 C", "pce 0 dBm, 1.2 V", "55.11", "459.25", "-10.72", "1.864", "", "86.8", ""
   "ff at 0 C", "pce 5 dBm, 1.5 V", "47.28", "996.75", "-6.03", "2.340", "", "108.4", "stress_5dbm (missed)"
   "ff at 0 C", "pce -8 dBm, 1.2 V", "7.48", "9.88", "-2.94", "1.629", "", "86.7", ""
   "ff at 0 C", "idle, 1.5 V", "", "", "", "", "113.3", "108.5", ""
   "ff at 1.2 V", "pce 0 dBm, 1.2 V", "52.69", "439.08", "-8.82", "1.870", "", "83.6", ""
   "ff at 1.2 V", "pce 5 dBm, 1.2 V", "38.40", "1011.89", "-4.81", "2.039", "", "83.6", "stress_5dbm (missed)"
   "ff at 1.2 V", "pce -8 dBm, 1.2 V", "8.96", "11.84", "-3.23", "1.616", "", "83.7", ""
   "ff at 1.2 V", "idle, 1.2 V", "", "", "", "", "253.8", "83.7", ""
   "sf at 27 C", "pce 0 dBm, 1.2 V", "48.94", "407.86", "-9.09", "1.947", "", "75.7", ""
   "sf at 27 C", "pce 5 dBm, 1.5 V", "46.88", "988.40", "-6.14", "2.449", "", "94.5", "stress_5dbm (missed)"
   "sf at 27 C", "pce -8 dBm, 1.2 V", "5.32", "7.02", "-2.79", "1.634", "", "75.6", ""
   "sf at 27 C", "idle, 1.5 V", "", "", "", "", "95.7", "94.5", ""
   "fs at 27 C", "pce 0 dBm, 1.2 V", "52.56", "438.00", "-9.00", "1.924", "", "75.5", ""
   "fs at 27 C", "pce 5 dBm, 1.5 V", "44.04", "928.41", "-5.30", "2.369", "", "94.4", "stress_5dbm (missed)"
   "fs at 27 C", "pce -8 dBm, 1.2 V", "2.87", "3.79", "-2.83", "1.657", "", "75.5", ""
   "fs at 27 C", "idle, 1.5 V", "", "", "", "", "118.3", "94.5", ""
   "tt, high passives", "pce 0 dBm, 1.2 V", "53.34", "444.50", "-9.48", "1.894", "", "66.4", ""
   "tt, high passives", "pce 5 dBm, 1.5 V", "46.30", "976.12", "-5.64", "2.382", "", "82.9", "stress_5dbm (missed)"
   "tt, high passives", "pce -8 dBm, 1.2 V", "7.47", "9.86", "-2.95", "1.629", "", "66.3", ""
   "tt, high passives", "idle, 1.5 V", "", "", "", "", "88.1", "83.0", ""
   "tt, low passives", "pce 0 dBm, 1.2 V", "53.32", "444.35", "-10.44", "1.885", "", "88.7", ""
   "tt, low passives", "pce 5 dBm, 1.5 V", "47.13", "993.51", "-6.18", "2.375", "", "110.8", "stress_5dbm (missed)"
   "tt, low passives", "pce -8 dBm, 1.2 V", "6.02", "7.95", "-2.80", "1.620", "", "88.6", ""
   "tt, low passives", "idle, 1.5 V", "", "", "", "", "116.0", "110.9", ""
   "ss at 0 C, low passives", "pce 0 dBm, 1.2 V", "49.77", "414.76", "-10.33", "1.943", "", "92.9", ""
   "ss at 0 C, low passives", "pce 5 dBm, 1.5 V", "47.81", "1008.02", "-6.67", "2.440", "", "116.0", "stress_5dbm (missed)"
   "ss at 0 C, low passives", "pce -8 dBm, 1.2 V", "2.45", "3.23", "-2.53", "1.638", "", "92.8", ""
   "ss at 0 C, low passives", "idle, 1.5 V", "", "", "", "", "116.2", "116.1", ""
   "ff at 70 C, high passives", "pce 0 dBm, 1.2 V", "51.59", "429.95", "-7.82", "1.883", "", "62.6", ""
   "ff at 70 C, high passives", "pce 5 dBm, 1.5 V", "41.27", "870.13", "-4.69", "2.393", "", "78.2", "stress_5dbm (missed)"
   "ff at 70 C, high passives", "pce -8 dBm, 1.2 V", "9.89", "13.06", "-3.29", "1.620", "", "62.6", ""
   "ff at 70 C, high passives", "idle, 1.5 V", "", "", "", "", "339.5", "78.4", ""

One row misses, at every crossing:

- stress_5dbm, from 2.04 V (ff at 1.2 V) to 2.45 V (sf at 27 C). The row is
  out of reach with a static drive and pending, and the safe input power
  above rates the consequence.

Every other row is met at every crossing. At 0 dBm into a 1.2 V cell the
worst pair reads 1.864 V (ff at 0 C) to 1.947 V (sf at 27 C), under the
1.98 V rating at all nine crossings, and above the 1.93 V design target at
sf at 27 C and at ss at 0 C with low passives. The cell charges at -8 dBm
with 2.45 uA (ss at 0 C, low passives) to 13.1 uA (ff at 70 C, high
passives), and fs at 27 C reads 3.79 uA, both under the 5 uA aim of the
static drive (design_failures.rst, Margins of the static drive). S11 at
0 dBm is -7.82 dB at ff at 70 C with high passives, inside the -6 dB row.
The RF-off drain at a 1.5 V cell is highest at ff at 70 C with high
passives, 340 nA.

The first release's core (L1 31 nH, L2 29 nH, M1 360/0.35 um, taps 1.5 %
apart) read 1.961 to 2.090 V at 0 dBm into 1.2 V (over 1.98 V at six
crossings) and 9.6 to 24.9 uA at -8 dBm at the same crossings (``make
crossings``, 36 runs, 54 min of core time).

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
on one core, both on the schematic of rectifier_core::

  make reference-typical      # tt, 0 dBm, 1.2 V
  make reference-slow-5dbm    # ss_cold, 5 dBm, 1.5 V
  make reference-slow-m8dbm   # ss_cold, -8 dBm, 1.2 V

which run ::

  signoff sim study/harvester.toml pce --corner CORNER --at pin_dbm=P --at vdd=CELL --samples 0 -j 1 --schematic --out build/study_reference_NAME_held
  signoff sim study/harvester.toml reference --corner CORNER --at pin_dbm=P --at vdd=CELL --at cycles=100000 --samples 0 -j 1 --schematic --out build/study_reference_NAME

The reference uses the corner's own models and passives through ``signoff
sim``. It stays on the schematic because an extracted pce run of 1,000
cycles already takes about 90 s, so an extracted run of 100,000 cycles would
take more than two hours of one core. ``make reference`` still runs the
deck by hand at tt with its default of 50,000 cycles.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Point
     - Design and view
     - Held pce bench, 1,000 cycles
     - Free gates, 100,000 cycles
     - Apart
     - Gate offsets at the end (gate_n, gate_p)
     - Reference run time
   * - tt, 0 dBm, 1.2 V
     - superseded, schematic
     - 53.79%
     - 53.75%
     - 0.04 points
     - -6.6, -12.8 mV
     - 24.3 min
   * - ss_cold, 5 dBm, 1.5 V
     - superseded, schematic
     - 46.50%
     - 46.51%
     - 0.01 points
     - -2.8, -9.3 mV
     - 25.8 min
   * - ss_cold, -8 dBm, 1.2 V
     - superseded, schematic
     - no figure (drift 1.88%)
     - 7.69%
     - not judged
     - -2.1, -4.4 mV
     - 14.7 min
   * - ss_cold, -8 dBm, 1.2 V
     - present, schematic
     - -0.066% (drift 0.002%)
     - -0.054%
     - 0.012 points
     - 0.14, 0.08 mV
     - 14.2 min
   * - ss_cold, -8 dBm, 1.2 V
     - present, extracted
     - 9.57% (drift 0.040%)
     - 9.51% (40,000 cycles)
     - 0.06 points
     - -1.4, -3.9 mV
     - 43 min

The first three rows were run with ``make reference-typical``, ``make
reference-slow-5dbm`` and ``make reference-slow-m8dbm`` on the superseded
design (L1 38 nH, one-section hold sense, schematic of rectifier_core with
the first well areas), before the core had a layout and so without
``--schematic``. They have not been rerun since. The last row is ``make
reference-slow-m8dbm`` on the first release's design (L1 31 nH), 14.3 min of
wall time for both runs. None of the long reference runs was repeated on
the present design (M1 450/0.48 um, L1 30.5 nH).

On the first release the held bench at ss_cold, -8 dBm, 1.2 V prints its
figure, and it reads 0.012 points from the free run, well within
0.5 points. The free gates settle as well: their offsets peak near 3 mV
(gate_n) and 4.8 mV (gate_p) at 10,000 cycles and end within 0.2 mV of the
operating points, so the reference's own gate test passes and it prints
``pce_pct`` (-0.054%) too.

The check says little at this point, though. On the schematic the 31 nH
match is detuned (S11 -0.77 dB), the rectifier barely conducts, and both
runs read a small discharge of the cell (-0.087 uA held, -0.071 uA free).
The same held pce bench on the extracted core reads 9.57% (S11 -3.24 dB,
drift 0.040%, 1.1 min) with ::

  signoff sim study/harvester.toml pce --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --samples 0 -j 1 --out build/study_reference_m8dbm_held_extracted

The last row is the reference at a point where the first release charges
the cell, on the extracted core, with ``make
reference-slow-m8dbm-extracted``, which runs ::

  signoff sim study/harvester.toml reference --corner ss_cold --at pin_dbm=-8 --at vdd=1.2 --at cycles=40000 --samples 0 -j 1 --out build/study_reference_m8dbm_extracted

It takes 40,000 cycles rather than 100,000, about 2.5 of the time constants
seen on the schematic, because an extracted cycle costs six times a
schematic one (43 min of one core, with other runs sharing the machine).
The free gates start at their operating points, swing out by up to 7.6 mV
(gate_n) and 16.8 mV (gate_p) within the first 6,000 cycles, and come back
through them near 28,000 and 19,000 cycles. They end 1.4 and 3.9 mV below,
which is the numerical drift of a free gate, so the reference's own gate
test fails and it prints ``pce_pct`` as nan. Its efficiency falls from
9.94% at 6,000 cycles to 9.51% at 40,000, by 0.007 points over the last
2,000 cycles. It reads 0.06 points below the held bench, within the
0.5-point aim. The reference runs at tt, 0 dBm and at ss_cold, 5 dBm were
not repeated on the extracted core.

The first long run, from ``make reference`` on an earlier schematic (with
estimated wire loads in the core) at tt, 0 dBm, 1.2 V and 50,000 cycles,
read 52.01% with free gates against 52.34% from the held bench, 0.33 points
apart, with the gates 19 and 36 mV below their operating points (Design
failures, Long reference run).

On the superseded design the free gates ended a few millivolts below their
operating points at every point, so the reference's own gate test failed
and it printed ``pce_pct`` as nan. The kit's MOS models have no gate current
(igcmod = igbmod = 0), so a mean gate current in a transient is numerical,
and a free gate drifts in simulation where a silicon gate would not.
``free_gate_pce_pct`` is therefore the figure to compare.

Cycle count
~~~~~~~~~~~

The design estimate of the gate time constant is about 10,000 cycles at tt
(5 Mohm into 2.2 pF). At ss_cold the poly resistors are 14% and the MIM
capacitors 12% above typical, so about 12,500 cycles were expected there.
The runs take 100,000 cycles, the most that the measurement include accepts.
On the superseded design a fit of one exponential to each gate's trace from
5,000 to 60,000 cycles gave 13,000 to 20,000 cycles at tt and at ss_cold,
-8 dBm, so 100,000 cycles are five to seven time constants. Over the last
40,000 cycles the efficiency moved by 0.001 points (tt), 0.006 points
(ss_cold, 5 dBm) and 0.013 points (ss_cold, -8 dBm).

Release step at -8 dBm
~~~~~~~~~~~~~~~~~~~~~~

On the superseded design the held pce bench printed no figure at -8 dBm at
any corner or crossing, because the cell current rose by about 0.2 uA when
the hold was released and failed the 0.5% drift test wherever the current
was small (1.9% of 10.1 uA at ss_cold). study/release_step.py, which reruns
a copy of a generated deck with the hold kept to the end or with a slower
sense filter, placed the cause in the hold: its single 9-cycle sense
low-pass passed about 2% of the gate swing at 915 MHz and so loaded each
gate while it acted. The run with ``--keep-hold`` passed the drift test
(0.003%), and so did the run with a 10 pF sense capacitor (0.21%).

bench/measure.inc now senses each gate through two such sections, and the
``--sense`` option of study/release_step.py now changes the capacitor of
the second one. On the first release the -8 dBm points of the extracted
crossings drifted by 0.017% to 0.14%, well under the 0.5% allowed, and every
one printed its figure. On the present design every crossing printed its
figures as well (``make crossings``).

Not run
-------

- The long reference runs on the extracted core, at any point, because each
  would take more than two hours of one core.
- The long references at tt, 0 dBm and at ss_cold, 5 dBm on the present
  design. Their records above belong to the superseded design.
- The extracted safe power points above the first point over 1.98 V of each
  sweep (``STOP_ABOVE=1``). They do not bear on the rating.
- Mismatch samples (every study runs with ``--samples 0``).
- The loss split at any point but the three above, and the limiter set
  point at tt or with the shunt's stress taken after settling. The limiter
  study judges stress over the whole run only.
- The weak-RF estimate at any corner but ff_hot.

Input power sweep
-----------------

The sweep runs the pce bench on the extracted core from -20 to 5 dBm in
2.5 dB steps, at tt, ss_cold and ff_hot and with 1.2 and 1.5 V cells. The
steps command of study/sweep.py then adds 1 dB steps from -9 dBm upward, at
every corner and cell, until a step at which every corner and cell charges
the cell, so that the sensitivity of each one is found to 1 dB or better.
The sensitivity is the lowest swept input power from which the net cell
current is positive at that point and at every point above it. The target
then runs the behavioural model alone from -20 to 5 dBm (the model_curve
bench, block simulations at each corner and cell) and the RF-off bench at
every corner and cell. The tables command of study/sweep.py collects the runs
into doc/sweep.csv, doc/stress_pairs.csv, doc/model_sweep.csv, doc/idle.csv
and doc/weak_rf.csv, each of which lists its failed runs in its header, and
``make datasheet`` draws the datasheet plots and writes its current and drain
tables from them.

Commands::

   make sweep SWEEP_JOBS=2
   make datasheet

which run ::

   signoff sim study/harvester.toml pce --corner tt,ss_cold,ff_hot --at pin_dbm=-20,-17.5,-15,-12.5,-10,-7.5,-5,-2.5,0,2.5,5 --at vdd=1.2,1.5 --samples 0 -j 2 --out build/sweep
   signoff sim study/harvester.toml pce --corner tt,ss_cold,ff_hot --at pin_dbm=STEP --at vdd=1.2,1.5 --samples 0 -j 2 --out build/sweep_steps/pin_dbm_STEP

for each 1 dB step, then the model_curve and idle benches with the same
corners and cells.

The sweep was run on the present design (M1 450/0.48 um, M2 90/0.25 um,
taps 8.9% of vbias apart, L1 30.5 nH, L2 23 nH) with ``make sweep
SWEEP_JOBS=4``, on a machine shared by other jobs. It took 54 minutes of
wall time for 84 pce runs (66 on the grid and 18 in the steps at -9, -8 and
-7 dBm), then the model curve and the RF-off bench, at commit 39d536a. Every
run settled, so no table lists a failure. The only later change to xschem/,
spice/ or layout/ (8f882a6) rewrote a text note of xschem/rectifier_core.sch
and no device, so the tables describe the design as it is. The clean-clone
CI run of f23a719 reads the same figures where the two overlap (stress
2.4423 V at ss_cold, 5 dBm, 1.5 V, 1.9455 V at ss_cold, 0 dBm, 1.2 V, PCE
53.38% at tt, 0 dBm, 1.2 V, extracted core). The datasheet (doc/datasheet.rst) tabulates the
results, and doc/model.rst gives the model's error at every point.

Drain under weak RF
~~~~~~~~~~~~~~~~~~~

doc/weak_rf.csv gives, for each corner and cell, the sensitivity and the
worst (most negative) net cell current below it, as a drain, beside the
RF-off drain of doc/idle.csv (``make sweep``, extracted core, present
design).

.. csv-table::
   :header: "Corner", "Cell (V)", "Sensitivity (dBm)", "Worst drain below it (nA)", "At (dBm)", "RF-off drain (nA)", "Ratio"

   "tt", "1.2", "-9", "144", "-12.5", "79", "1.8"
   "tt", "1.5", "-8", "510", "-9", "100", "5.1"
   "ss_cold", "1.2", "-9", "81", "-10", "70", "1.2"
   "ss_cold", "1.5", "-7.5", "145", "-9", "87", "1.7"
   "ff_hot", "1.2", "-9", "1106", "-12.5", "254", "4.4"
   "ff_hot", "1.5", "-7.5", "3937", "-10", "366", "10.8"

At every corner and cell the cell discharges faster under weak RF than with
RF off. The worst case is ff_hot with a 1.5 V cell, 3.94 uA at -10 dBm,
11 times its RF-off drain. At ss_cold the drain grows least, because the
stack leakage is small there and the bias current dominates. The mechanism
is in doc/design_failures.rst (Drain under weak RF). The first release read
5.27 uA at the same point, against 318 nA with RF off.

Note that ``signoff sim`` exits non-zero on every step of this sweep,
because the stress row is open and several points lie outside the rows that
apply at 0 dBm (S11 at -10 dBm, for example). The target ignores those exit
codes and study/sweep.py judges each run by its figures.

Loss split
----------

The loss split is an energy balance of the harvester with its core
extracted. At each of three points ``make loss-split`` runs the pce bench
through ``signoff sim``, then study/energy_balance.py writes a copy of that
run's deck and runs it with ngspice directly, on one thread. The copy places
a 0 V source on each terminal of every kit device (the extracted MOS
fingers, poly segments and MIM capacitors), saves every element's current
and the voltages at its terminals, and leaves the circuit otherwise as
signoff simulated it. Each element's mean v times i over the last 100
cycles, the window of the pce bench, goes into one of these groups:

.. list-table::
   :header-rows: 1

   * - Group
     - Elements
   * - reflection
     - available power less the power that the source delivers into the port
   * - L1, L2
     - each coil's inductor and series loss resistor
   * - M1, M2
     - the extracted fingers whose gate is gate_p (M1) or gate_n (M2)
   * - gate-end feed sections
     - the poly segments within the first 200 um of the resistor chain from
       each gate, the length of the RGN_GATE and RGP_GATE sections of the
       schematic
   * - other feeds and divider
     - every other poly segment (RA, RB, RC, RGN, RGP and the dummies)
   * - MIM capacitors
     - CR, CBP, CBN and C1
   * - pads
     - the pad capacitors on rf and grf
   * - extracted parasitic capacitors
     - every capacitor of the extraction
   * - well junctions
     - the three junction cards of spice/harvester.spice
   * - gate hold
     - the power that the benches' gate holds take from the gates
   * - cell
     - the power into the cell, the PCE

The extraction renumbers its devices, so the script reads the netlist that
the run used and finds each element there. An element that fits no group,
a feed that branches within the section length, or a schematic without
RGN_GATE and RGP_GATE sections stops the target. The copy prints the pce
bench's figures again, and the target fails unless the copy reads the run's
``pce_pct`` within 0.01 points and the available power less all losses reads
it within 0.5 points (the closure error). Note that the simulated powers add
up to zero at every time step, because the solution holds KCL and KVL, so a
closure error points at an element left out rather than at the accuracy of
the transient. That accuracy is tested on a linear circuit with a split
known by nodal analysis (tests/test_energy_balance.py, in ``make unit``).

The target also runs the model bench at each point, and prints the model's
split beside the transistors' (doc/model.rst, Loss split). Command::

   make loss-split

which runs, at each point, ::

   signoff sim study/harvester.toml pce --corner CORNER --at pin_dbm=P --at vdd=CELL --samples 0 -j 1 --out build/loss_split/POINT/pce
   python3 study/energy_balance.py build/loss_split/POINT/pce/spec/pce/RUN --out build/loss_split/POINT/balance
   signoff sim study/harvester.toml model --corner CORNER --at pin_dbm=P --at vdd=CELL --samples 0 -j 1 --out build/loss_split/POINT/model

and writes the tables below to build/loss_split/loss_split.rst.

Results
~~~~~~~

Present design (M1 450/0.48 um, M2 90/0.25 um, taps 8.9% of vbias apart,
L1 30.5 nH, L2 23 nH), extracted core, ``make loss-split STUDY_JOBS=1``.
Shares in points of the available power:

.. csv-table::
   :header: "Share (points)", "tt, 0 dBm, 1.2 V", "ss_cold, -8 dBm, 1.2 V", "ss_cold, 5 dBm, 1.5 V"

   "reflection", "10.27", "54.62", "24.52"
   "L1", "7.10", "21.26", "4.93"
   "L2", "2.99", "8.70", "2.06"
   "M1", "13.85", "0.47", "12.41"
   "M2", "9.62", "0.63", "7.07"
   "gate-end feed sections", "2.76", "10.79", "1.59"
   "other feeds and divider", "0.03", "0.13", "0.02"
   "MIM capacitors", "0.02", "0.00", "0.01"
   "pads", "-0.01", "0.04", "0.00"
   "extracted parasitic capacitors", "-0.00", "0.02", "0.00"
   "well junctions", "0.00", "0.00", "0.00"
   "gate hold", "-0.00", "-0.00", "-0.00"
   "cell", "53.37", "3.34", "47.39"
   "available less losses", "53.37", "3.34", "47.39"
   "pce bench, pce_pct", "53.38", "3.34", "47.39"
   "closure error", "-0.0090", "+0.0004", "+0.0006"

Every point closes within 0.01 points. The gate-end feed sections take
10.79 points at ss_cold, -8 dBm, 1.2 V (17.1 uW of the 158.5 uW available),
ten times M1 and M2 together (1.10 points). Before the margin steps (M1 L
0.45 um, L1 29.5 nH, the same command run on a checkout of that design) they
took 10.68 points, and on the first release 12.40 points, so the feed loss
was not lowered: the feed is unchanged, and the lower figure of the revised
drive comes from its smaller gate swing at -8 dBm. The one feed that would
halve it is recorded in doc/design_failures.rst (Gate feed sections in
res_xhigh_po). Reflection takes 54.6 points at that point, and L1 21.3.

The model beside the transistors at tt, 0 dBm, 1.2 V:

.. csv-table::
   :header: "Share (points)", "model", "transistors", "model less transistors"

   "reflection, harmonics included", "3.80", "10.27", "-6.47"
   "L1", "6.16", "7.10", "-0.94"
   "L2", "2.10", "2.99", "-0.89"
   "rest of the gate path (feeds, gates, MIM, pads, parasitics)", "2.94", "2.79", "+0.16"
   "M1, M2 and the well junctions", "29.13", "23.48", "+5.66"
   "bias divider, DC", "0.01", "0.01", "+0.00"
   "PCE", "55.85", "53.37", "+2.48"
   "S11 (dB)", "-14.39", "-9.93", "-4.46"

At ss_cold, -8 dBm, 1.2 V:

.. csv-table::
   :header: "Share (points)", "model", "transistors", "model less transistors"

   "reflection, harmonics included", "53.46", "54.62", "-1.16"
   "L1", "20.99", "21.26", "-0.26"
   "L2", "8.59", "8.70", "-0.11"
   "rest of the gate path (feeds, gates, MIM, pads, parasitics)", "11.15", "10.93", "+0.22"
   "M1, M2 and the well junctions", "1.19", "1.10", "+0.10"
   "bias divider, DC", "0.05", "0.05", "-0.00"
   "PCE", "4.56", "3.34", "+1.22"
   "S11 (dB)", "-2.72", "-2.63", "-0.09"

At ss_cold, 5 dBm, 1.5 V:

.. csv-table::
   :header: "Share (points)", "model", "transistors", "model less transistors"

   "reflection, harmonics included", "17.69", "24.52", "-6.83"
   "L1", "4.54", "4.93", "-0.39"
   "L2", "1.29", "2.06", "-0.76"
   "rest of the gate path (feeds, gates, MIM, pads, parasitics)", "1.65", "1.62", "+0.04"
   "M1, M2 and the well junctions", "25.85", "19.48", "+6.36"
   "bias divider, DC", "0.00", "0.00", "-0.00"
   "PCE", "48.97", "47.39", "+1.58"
   "S11 (dB)", "-7.59", "-6.13", "-1.45"

The model matches the transistors at -8 dBm within 1.2 points in every
share. At 0 and 5 dBm it puts 6.5 to 6.8 points less in reflection and 5.7
to 6.4 points more in the devices than the transistors do, so its PCE reads
2.5 points high at tt, 0 dBm (doc/model.rst, Agreement).

The revised drive before the margin steps (M1 L 0.45 um, L1 29.5 nH,
``python3 study/loss_split.py --jobs 1`` on a checkout of commit 6a4e1ea),
shares in points:

.. csv-table::
   :header: "Share (points)", "tt, 0 dBm, 1.2 V", "ss_cold, -8 dBm, 1.2 V", "ss_cold, 5 dBm, 1.5 V"

   "reflection", "6.35", "56.50", "20.70"
   "L1", "6.83", "20.31", "4.84"
   "L2", "2.79", "8.16", "1.92"
   "M1", "13.86", "0.40", "13.13"
   "M2", "11.14", "0.64", "7.82"
   "gate-end feed sections", "2.73", "10.68", "1.57"
   "other feeds and divider", "0.03", "0.13", "0.02"
   "MIM capacitors", "0.02", "0.01", "0.01"
   "pads", "-0.02", "0.04", "0.00"
   "extracted parasitic capacitors", "-0.01", "0.02", "0.00"
   "well junctions", "0.00", "0.00", "0.00"
   "gate hold", "-0.00", "-0.00", "-0.00"
   "cell", "56.27", "3.11", "49.97"
   "available less losses", "56.27", "3.11", "49.97"
   "pce bench, pce_pct", "56.27", "3.11", "49.98"
   "closure error", "-0.0020", "+0.0003", "-0.0001"

The first release's core (L1 31 nH, L2 29 nH, M1 360/0.35 um, M2
60/0.25 um, taps 1.5% apart near vbias/2), extracted core, ``make
loss-split``. Shares in points of the available power:

.. csv-table::
   :header: "Share (points)", "tt, 0 dBm, 1.2 V", "ss_cold, -8 dBm, 1.2 V", "ss_cold, 5 dBm, 1.5 V"

   "reflection", "5.35", "47.53", "20.18"
   "L1", "6.18", "18.94", "4.49"
   "L2", "2.59", "8.59", "1.73"
   "M1", "12.28", "0.82", "12.51"
   "M2", "13.24", "1.94", "9.33"
   "gate-end feed sections", "3.01", "12.40", "1.76"
   "other feeds and divider", "0.03", "0.11", "0.01"
   "MIM capacitors", "0.03", "0.01", "0.01"
   "pads", "-0.04", "0.05", "-0.00"
   "extracted parasitic capacitors", "-0.01", "0.03", "-0.00"
   "well junctions", "0.00", "0.00", "0.00"
   "gate hold", "-0.00", "-0.00", "-0.00"
   "cell (PCE)", "57.35", "9.57", "50.00"
   "available less losses", "57.35", "9.57", "50.00"
   "pce bench, pce_pct", "57.35", "9.57", "50.00"
   "closure error", "-0.0002", "-0.0012", "+0.0001"

The available power is 1000 uW, 158.5 uW and 3162 uW. Every point closes,
within 0.002 points. The capacitors, pads and hold show only the change of
their stored energy over the window, so their shares can be slightly
negative. The well junctions take under 0.005 points at every point, the
5 dBm point included.

The gate-end feed sections take 12.40 points at ss_cold, -8 dBm, 1.2 V
(19.7 uW), 4.5 times M1 and M2 together (2.76 points), on the first
release. At
tt, 0 dBm they take 3.01 points and at ss_cold, 5 dBm, 1.5 V 1.76 points.
The other 1,800 um of each feed and the divider take at most 0.11 points,
because the first sections already hold the RF at the gate end.

On the first release the three points took 11.6 minutes of wall time with two jobs. Per point the
pce run took 65 to 114 s, the balance copy 129 to 212 s (the copy carries
571 more sources and saves 1,321 vectors) and the model bench 69 to 108 s.

Limiter set point
-----------------

A limiter that cuts the input in phase needs a set point: the rf amplitude
at which the worst terminal pair of M1 and M2 (``stress_v``, over the whole
run from RF turn-on) reads 1.93 V. With a 1.5 V cell the limiter is useful
only if the cell still charges below that stress, so this study also finds
the charge threshold, the shunt at which the net cell charge (``icell_ua``)
crosses zero. Both are measured with a fixed linear shunt at rf that enters
no product netlist. study/limiter/shunt.sp is bench/pins.sp with the shunt
added from rf to vss at the top of the deck: a p+ poly resistor
(res_generic_po, 4 um wide, 48.2 ohm per square typical) behind a
100 x 100 um MIM DC block (cap_mim_m3_1, about 20 pF, 9 ohm at 915 MHz). The
poly type suits tens to hundreds of ohms, where res_high_po's head
resistance alone would be several hundred ohms. The shunt value ``rshunt``
is the drawn value, so the resistor moves with the poly corner.
study/limiter/harvester.toml includes study/harvester.toml and adds the
bench as ``shunt``, so the core is simulated extracted as in every other
study.

study/limiter/setpoint.py runs each point and corner at 100, 200, 400 and
800 ohm, extends the sweep by factors of 2 until a pair of values brackets
1.93 V, interpolates between them in log(ohm), and confirms with a run at
the chosen value. A confirmation more than 10 mV from 1.93 V is refined
from the nearest pair, twice at most.

The charge threshold is then searched from the same runs. The sweep is
extended by factors of 2, within 10 to 10,000 ohm, until a pair of
neighbouring values brackets zero net charge, and each further run is
placed inside the lowest such pair by interpolation in log(ohm). Below the
threshold the charge is flat at the cell's own drain (0.1 to 4 uA) and
above it the charge rises steeply, so a plain interpolation lands next to
the draining end. The run is therefore kept within the middle fifth of the
pair's log span. The search stops when the two runs of the pair differ by
10 mV of stress at most, or after five runs. The table gives the run at
the pair's charging end, and the threshold lies between it and the
draining end. A pair that is still more than 10 mV apart is marked with
its spacing. A point whose charge is positive down to 10 ohm, or negative
up to 10,000 ohm, says so in the table. Command::

   make limiter-setpoint

which runs, for each value, ::

   signoff sim study/limiter/harvester.toml shunt --corner CORNER --at pin_dbm=P --at vdd=CELL --at rshunt=OHMS --samples 0 -j 1 --out build/limiter/POINT/rOHMS

and writes the tables below to build/limiter/setpoint.rst. The study
exits non-zero when a point finds no set point or a run leaves no log.

Revised core
~~~~~~~~~~~~

The revised core at M1 L 0.48 um (L1 30.5 nH, L2 23 nH, M1 450/0.48 um,
M2 90/0.25 um, CBP 28 um, CBN 18 um, taps 8.9% apart about vbias/2),
extracted core, ``make limiter-setpoint STUDY_JOBS=2``, 64 runs (10 or 11
per point), 111 minutes of core time and 60 minutes of wall time. Every
point found its set point, and every confirmation read within 6 mV of
1.93 V. The expected rf amplitude is the set point that the limiter's
architecture assumes.

.. csv-table::
   :header: "Point", "Shunt (ohm)", "Stress (V)", "S11 (dB)", "Net charge (uA)", "PCE (%)", "rf amplitude (V)", "Expected rf (V)", "Set point"

   "ss_cold, 5 dBm, 1.5 V", "161.8", "1.931", "-4.84", "2.1", "0.1", "0.859", "0.8", "met"
   "ff_hot, 5 dBm, 1.5 V", "213.6", "1.934", "-4.95", "23.7", "1.1", "0.861", "0.8", "met"
   "ss_cold, 0 dBm, 1.5 V", "388.4", "1.932", "-12.00", "2.6", "0.4", "0.862", "0.8", "met"
   "ff_hot, 0 dBm, 1.5 V", "530.7", "1.936", "-12.09", "24.4", "3.7", "0.862", "0.8", "met"
   "ss_cold, 5 dBm, 1.2 V", "288.3", "1.932", "-5.47", "384.2", "14.6", "0.932", "0.9", "met"
   "ff_hot, 5 dBm, 1.2 V", "608.4", "1.936", "-5.22", "668.5", "25.4", "0.947", "0.9", "met"

Charge threshold beside the set point. The window is 1.98 V less the stress
at the threshold run. The Threshold column reads "met" where the last pair
lies within 10 mV of stress, and gives the pair's spacing otherwise.

.. csv-table::
   :header: "Point", "Shunt at 1.93 V (ohm)", "Net charge there (uA)", "Shunt at zero charge (ohm)", "Stress there (V)", "S11 there (dB)", "Net charge there (uA)", "Window to 1.98 V (V)", "Threshold"

   "ss_cold, 5 dBm, 1.5 V", "161.8", "2.1", "145.8", "1.843", "-4.38", "0.1", "0.137", "pair 14 mV apart"
   "ff_hot, 5 dBm, 1.5 V", "213.6", "23.7", "189.5", "1.834", "-4.52", "0.5", "0.146", "pair 34 mV apart"
   "ss_cold, 0 dBm, 1.5 V", "388.4", "2.6", "328.9", "1.827", "-10.05", "0.0", "0.153", "pair 10 mV apart"
   "ff_hot, 0 dBm, 1.5 V", "530.7", "24.4", "435.9", "1.827", "-10.62", "0.1", "0.153", "met"
   "ss_cold, 5 dBm, 1.2 V", "288.3", "384.2", "115.2", "1.510", "-3.48", "0.0", "0.470", "met"
   "ff_hot, 5 dBm, 1.2 V", "608.4", "668.5", "143.4", "1.470", "-3.45", "0.1", "0.510", "pair 14 mV apart"

Every run of the sweep:

.. csv-table::
   :header: "Point", "Shunt (ohm)", "Stress (V)", "S11 (dB)", "Net charge (uA)", "PCE (%)", "rf amplitude (V)"

   "ss_cold, 5 dBm, 1.5 V", "100.0", "1.540", "-3.04", "-0.11", "-0.01", "0.589"
   "ss_cold, 5 dBm, 1.5 V", "121.2", "1.687", "-3.66", "-0.15", "-0.01", "0.689"
   "ss_cold, 5 dBm, 1.5 V", "136.0", "1.783", "-4.09", "-0.15", "-0.01", "0.754"
   "ss_cold, 5 dBm, 1.5 V", "141.8", "1.819", "-4.26", "-0.05", "-0.00", "0.779"
   "ss_cold, 5 dBm, 1.5 V", "143.4", "1.828", "-4.31", "-0.00", "-0.00", "0.785"
   "ss_cold, 5 dBm, 1.5 V", "145.8", "1.843", "-4.38", "0.07", "0.00", "0.796"
   "ss_cold, 5 dBm, 1.5 V", "161.8", "1.931", "-4.84", "2.09", "0.10", "0.859"
   "ss_cold, 5 dBm, 1.5 V", "167.2", "1.957", "-4.99", "4.62", "0.22", "0.877"
   "ss_cold, 5 dBm, 1.5 V", "200.0", "2.066", "-5.62", "62.38", "2.96", "0.950"
   "ss_cold, 5 dBm, 1.5 V", "400.0", "2.263", "-6.52", "451.11", "21.40", "1.066"
   "ss_cold, 5 dBm, 1.5 V", "800.0", "2.351", "-6.54", "718.71", "34.09", "1.123"
   "ff_hot, 5 dBm, 1.5 V", "100.0", "1.381", "-2.46", "-2.23", "-0.11", "0.488"
   "ff_hot, 5 dBm, 1.5 V", "132.0", "1.536", "-3.21", "-3.77", "-0.18", "0.616"
   "ff_hot, 5 dBm, 1.5 V", "155.9", "1.655", "-3.77", "-3.62", "-0.17", "0.702"
   "ff_hot, 5 dBm, 1.5 V", "172.2", "1.744", "-4.14", "-2.79", "-0.13", "0.756"
   "ff_hot, 5 dBm, 1.5 V", "182.8", "1.799", "-4.38", "-1.46", "-0.07", "0.788"
   "ff_hot, 5 dBm, 1.5 V", "189.5", "1.834", "-4.52", "0.50", "0.02", "0.807"
   "ff_hot, 5 dBm, 1.5 V", "200.0", "1.883", "-4.73", "6.83", "0.32", "0.834"
   "ff_hot, 5 dBm, 1.5 V", "213.6", "1.934", "-4.95", "23.74", "1.13", "0.861"
   "ff_hot, 5 dBm, 1.5 V", "225.6", "1.970", "-5.11", "45.82", "2.17", "0.880"
   "ff_hot, 5 dBm, 1.5 V", "400.0", "2.156", "-5.99", "364.00", "17.27", "0.994"
   "ff_hot, 5 dBm, 1.5 V", "800.0", "2.252", "-6.02", "634.12", "30.08", "1.070"
   "ss_cold, 0 dBm, 1.5 V", "100.0", "1.164", "-3.04", "-0.09", "-0.01", "0.331"
   "ss_cold, 0 dBm, 1.5 V", "200.0", "1.508", "-5.99", "-0.11", "-0.02", "0.568"
   "ss_cold, 0 dBm, 1.5 V", "260.8", "1.673", "-7.86", "-0.14", "-0.02", "0.681"
   "ss_cold, 0 dBm, 1.5 V", "305.8", "1.779", "-9.29", "-0.15", "-0.02", "0.753"
   "ss_cold, 0 dBm, 1.5 V", "323.9", "1.817", "-9.89", "-0.05", "-0.01", "0.780"
   "ss_cold, 0 dBm, 1.5 V", "328.9", "1.827", "-10.05", "0.01", "0.00", "0.787"
   "ss_cold, 0 dBm, 1.5 V", "336.5", "1.843", "-10.31", "0.08", "0.01", "0.798"
   "ss_cold, 0 dBm, 1.5 V", "388.4", "1.932", "-12.00", "2.62", "0.39", "0.862"
   "ss_cold, 0 dBm, 1.5 V", "400.0", "1.949", "-12.33", "4.33", "0.65", "0.874"
   "ss_cold, 0 dBm, 1.5 V", "800.0", "2.122", "-13.85", "141.87", "21.28", "0.990"
   "ff_hot, 0 dBm, 1.5 V", "100.0", "1.177", "-2.46", "-0.76", "-0.11", "0.275"
   "ff_hot, 0 dBm, 1.5 V", "200.0", "1.374", "-4.82", "-2.16", "-0.32", "0.483"
   "ff_hot, 0 dBm, 1.5 V", "400.0", "1.767", "-9.79", "-2.41", "-0.36", "0.768"
   "ff_hot, 0 dBm, 1.5 V", "428.1", "1.815", "-10.45", "-0.69", "-0.10", "0.795"
   "ff_hot, 0 dBm, 1.5 V", "432.8", "1.822", "-10.55", "-0.23", "-0.03", "0.799"
   "ff_hot, 0 dBm, 1.5 V", "435.9", "1.827", "-10.62", "0.10", "0.01", "0.802"
   "ff_hot, 0 dBm, 1.5 V", "447.9", "1.846", "-10.87", "1.56", "0.23", "0.812"
   "ff_hot, 0 dBm, 1.5 V", "530.7", "1.936", "-12.09", "24.38", "3.66", "0.862"
   "ff_hot, 0 dBm, 1.5 V", "548.8", "1.949", "-12.26", "31.38", "4.71", "0.870"
   "ff_hot, 0 dBm, 1.5 V", "606.6", "1.982", "-12.62", "54.69", "8.20", "0.888"
   "ff_hot, 0 dBm, 1.5 V", "800.0", "2.038", "-12.94", "121.85", "18.28", "0.924"
   "ss_cold, 5 dBm, 1.2 V", "100.0", "1.404", "-3.03", "-0.08", "-0.00", "0.588"
   "ss_cold, 5 dBm, 1.2 V", "111.7", "1.486", "-3.38", "-0.04", "-0.00", "0.644"
   "ss_cold, 5 dBm, 1.2 V", "113.8", "1.500", "-3.44", "-0.03", "-0.00", "0.653"
   "ss_cold, 5 dBm, 1.2 V", "115.2", "1.510", "-3.48", "0.01", "0.00", "0.660"
   "ss_cold, 5 dBm, 1.2 V", "119.4", "1.537", "-3.60", "0.05", "0.00", "0.679"
   "ss_cold, 5 dBm, 1.2 V", "132.0", "1.615", "-3.97", "1.04", "0.04", "0.734"
   "ss_cold, 5 dBm, 1.2 V", "200.0", "1.835", "-5.08", "159.66", "6.06", "0.876"
   "ss_cold, 5 dBm, 1.2 V", "288.3", "1.932", "-5.47", "384.20", "14.58", "0.932"
   "ss_cold, 5 dBm, 1.2 V", "303.5", "1.943", "-5.50", "413.75", "15.70", "0.938"
   "ss_cold, 5 dBm, 1.2 V", "400.0", "1.993", "-5.61", "558.15", "21.18", "0.968"
   "ss_cold, 5 dBm, 1.2 V", "800.0", "2.069", "-5.63", "809.58", "30.72", "1.018"
   "ff_hot, 5 dBm, 1.2 V", "100.0", "1.225", "-2.45", "-1.11", "-0.04", "0.487"
   "ff_hot, 5 dBm, 1.2 V", "132.0", "1.403", "-3.19", "-0.52", "-0.02", "0.611"
   "ff_hot, 5 dBm, 1.2 V", "141.1", "1.456", "-3.40", "-0.10", "-0.00", "0.643"
   "ff_hot, 5 dBm, 1.2 V", "143.4", "1.470", "-3.45", "0.08", "0.00", "0.651"
   "ff_hot, 5 dBm, 1.2 V", "146.8", "1.491", "-3.53", "0.44", "0.02", "0.663"
   "ff_hot, 5 dBm, 1.2 V", "155.9", "1.543", "-3.73", "2.32", "0.09", "0.692"
   "ff_hot, 5 dBm, 1.2 V", "200.0", "1.713", "-4.41", "78.01", "2.96", "0.783"
   "ff_hot, 5 dBm, 1.2 V", "400.0", "1.887", "-5.14", "492.96", "18.71", "0.902"
   "ff_hot, 5 dBm, 1.2 V", "608.4", "1.936", "-5.22", "668.47", "25.37", "0.947"
   "ff_hot, 5 dBm, 1.2 V", "800.0", "1.958", "-5.20", "751.49", "28.52", "0.969"

Verdict for the revised core. A 1.5 V cell now charges at the set point, by
2.1 to 2.6 uA at ss_cold and 23.7 to 24.4 uA at ff_hot, where the first
release's core drained. Its charge threshold lies at 1.827 to 1.843 V of
worst pair, 0.09 to 0.11 V below the set point, at an rf amplitude of
0.787 to 0.807 V. An rf limiter alone therefore leaves a window at a 1.5 V
cell between the charge threshold and 1.98 V at every point. The window is
0.137 to 0.153 V of worst pair, narrowest at ss_cold, 5 dBm (1.843 to
1.98 V). At ff_hot, 5 dBm the last pair is 34 mV apart (182.8 ohm drains
at 1.799 V, 189.5 ohm charges at 1.834 V), so the window there is at least
0.146 V. A limiter set to 1.93 V sits inside every window with about 50 mV
to spare below 1.98 V. The set point moves to an rf amplitude of 0.86 V with
a 1.5 V cell and 0.93 to 0.95 V with a 1.2 V cell, above the 0.8 and
0.9 V that the architecture assumes.

A 1.2 V cell charges from 1.47 to 1.51 V of worst pair (115 to 143 ohm)
and takes 384 and 668 uA at the set point, with PCE of 15 and 25%. S11
at the set point holds -6 dB at 0 dBm (-12.0 and -12.1 dB) but not at
5 dBm (-4.8 to -5.5 dB), as on the first release's core. Stress here counts
the RF turn-on, as the specification's row does, and the shunt is linear,
so a limiter whose shunt conducts only near its set point can load the
match differently.

First release's core
~~~~~~~~~~~~~~~~~~~~

The first release's core (L1 31 nH, L2 29 nH, M1 360/0.35 um,
M2 60/0.25 um, CBN and CBP 22 um, taps 1.5% apart near vbias/2), extracted
core, ``make limiter-setpoint`` before the charge threshold was added, 33
runs, 39 minutes of core time and 21 minutes of wall time. The charge
threshold was not searched on this core. Every point found its
set point, and every confirmation read within 6 mV of 1.93 V. The expected
rf amplitude is the set point that the limiter's architecture assumes.

.. csv-table::
   :header: "Point", "Shunt (ohm)", "Stress (V)", "S11 (dB)", "Net charge (uA)", "PCE (%)", "rf amplitude (V)", "Expected rf (V)"

   "ss_cold, 5 dBm, 1.5 V", "138.7", "1.929", "-4.07", "-0.2", "-0.0", "0.761", "0.8"
   "ff_hot, 5 dBm, 1.5 V", "189.1", "1.930", "-4.40", "-1.8", "-0.1", "0.799", "0.8"
   "ss_cold, 0 dBm, 1.5 V", "315.0", "1.936", "-9.43", "-0.2", "-0.0", "0.767", "0.8"
   "ff_hot, 0 dBm, 1.5 V", "436.6", "1.932", "-10.47", "-1.1", "-0.2", "0.801", "0.8"
   "ss_cold, 5 dBm, 1.2 V", "189.0", "1.935", "-4.91", "132.8", "5.0", "0.863", "0.9"
   "ff_hot, 5 dBm, 1.2 V", "347.2", "1.935", "-5.08", "415.9", "15.8", "0.882", "0.9"

Every run of the sweep:

.. csv-table::
   :header: "Point", "Shunt (ohm)", "Stress (V)", "S11 (dB)", "Net charge (uA)", "PCE (%)", "rf amplitude (V)"

   "ss_cold, 5 dBm, 1.5 V", "100.0", "1.650", "-2.96", "-0.16", "-0.01", "0.584"
   "ss_cold, 5 dBm, 1.5 V", "138.7", "1.929", "-4.07", "-0.17", "-0.01", "0.761"
   "ss_cold, 5 dBm, 1.5 V", "141.6", "1.947", "-4.15", "-0.12", "-0.01", "0.774"
   "ss_cold, 5 dBm, 1.5 V", "200.0", "2.208", "-5.50", "68.61", "3.25", "0.945"
   "ss_cold, 5 dBm, 1.5 V", "400.0", "2.424", "-6.69", "471.26", "22.35", "1.087"
   "ss_cold, 5 dBm, 1.5 V", "800.0", "2.528", "-7.05", "750.29", "35.59", "1.165"
   "ff_hot, 5 dBm, 1.5 V", "100.0", "1.469", "-2.40", "-2.96", "-0.14", "0.484"
   "ff_hot, 5 dBm, 1.5 V", "189.1", "1.930", "-4.40", "-1.76", "-0.08", "0.799"
   "ff_hot, 5 dBm, 1.5 V", "200.0", "1.971", "-4.61", "5.82", "0.28", "0.825"
   "ff_hot, 5 dBm, 1.5 V", "400.0", "2.264", "-6.07", "361.20", "17.13", "0.995"
   "ff_hot, 5 dBm, 1.5 V", "800.0", "2.418", "-6.45", "649.08", "30.79", "1.094"
   "ss_cold, 0 dBm, 1.5 V", "100.0", "1.249", "-2.96", "-0.11", "-0.02", "0.328"
   "ss_cold, 0 dBm, 1.5 V", "200.0", "1.620", "-5.85", "-0.15", "-0.02", "0.565"
   "ss_cold, 0 dBm, 1.5 V", "315.0", "1.936", "-9.43", "-0.15", "-0.02", "0.767"
   "ss_cold, 0 dBm, 1.5 V", "400.0", "2.093", "-12.26", "6.35", "0.95", "0.876"
   "ss_cold, 0 dBm, 1.5 V", "800.0", "2.277", "-17.29", "161.93", "24.29", "1.001"
   "ff_hot, 0 dBm, 1.5 V", "100.0", "1.229", "-2.39", "-0.81", "-0.12", "0.272"
   "ff_hot, 0 dBm, 1.5 V", "200.0", "1.462", "-4.70", "-2.88", "-0.43", "0.480"
   "ff_hot, 0 dBm, 1.5 V", "400.0", "1.881", "-9.59", "-4.34", "-0.65", "0.767"
   "ff_hot, 0 dBm, 1.5 V", "436.6", "1.932", "-10.47", "-1.15", "-0.17", "0.801"
   "ff_hot, 0 dBm, 1.5 V", "461.6", "1.961", "-11.02", "3.80", "0.57", "0.821"
   "ff_hot, 0 dBm, 1.5 V", "800.0", "2.118", "-14.27", "127.95", "19.19", "0.924"
   "ss_cold, 5 dBm, 1.2 V", "100.0", "1.502", "-2.96", "-0.12", "-0.00", "0.584"
   "ss_cold, 5 dBm, 1.2 V", "189.0", "1.935", "-4.91", "132.79", "5.04", "0.863"
   "ss_cold, 5 dBm, 1.2 V", "192.3", "1.942", "-4.94", "143.65", "5.45", "0.867"
   "ss_cold, 5 dBm, 1.2 V", "200.0", "1.956", "-5.01", "168.73", "6.40", "0.876"
   "ss_cold, 5 dBm, 1.2 V", "400.0", "2.124", "-5.79", "582.82", "22.12", "0.996"
   "ss_cold, 5 dBm, 1.2 V", "800.0", "2.210", "-6.05", "845.97", "32.10", "1.064"
   "ff_hot, 5 dBm, 1.2 V", "100.0", "1.316", "-2.39", "-1.41", "-0.05", "0.483"
   "ff_hot, 5 dBm, 1.2 V", "200.0", "1.772", "-4.29", "83.51", "3.17", "0.769"
   "ff_hot, 5 dBm, 1.2 V", "347.2", "1.935", "-5.08", "415.86", "15.78", "0.882"
   "ff_hot, 5 dBm, 1.2 V", "400.0", "1.971", "-5.20", "490.88", "18.63", "0.906"
   "ff_hot, 5 dBm, 1.2 V", "800.0", "2.096", "-5.48", "762.34", "28.93", "0.993"

The rf amplitude at the set point agrees with the architecture's: 0.76 to
0.80 V with a 1.5 V cell against 0.8 V, and 0.86 to 0.88 V with a 1.2 V
cell against 0.9 V.

Verdict for the first release's core. A 1.5 V cell does not charge at the set point. At 0 and 5 dBm, at
both corners, it discharges by 0.2 to 1.8 uA, because an rf amplitude of
0.8 V leaves mid short of a 1.5 V cell by about the devices' drops. The
charge resumes only above the set point: at ff_hot, 0 dBm, 461.6 ohm gives
3.8 uA at 1.961 V, and at ss_cold, 5 dBm, 200 ohm gives 68.6 uA at
2.208 V, while 141.6 ohm still drains at 1.947 V. A 1.2 V cell keeps
charging at 5 dBm (133 uA at ss_cold, 416 uA at ff_hot), with PCE of 5 and
16%. S11 holds -6 dB at 0 dBm (-9.4 and -10.5 dB) but not at 5 dBm, where
the shunt that sets the stress leaves -4.1 to -5.1 dB, because the match is
sized for the rectifier's own input resistance. A linear shunt that cuts
the input in phase therefore reaches a safe stress at every point, but only
by giving up the 1.5 V cell's charge and, at 5 dBm, the -6 dB match. Stress
here counts the RF turn-on, as the specification's row does.

Routes to the 5 dBm row
-----------------------

The stress_5dbm row reads 2.442 V at ss_cold, 5 dBm into a 1.5 V cell on the
present core (M2 gate to vbat, ``make sweep``). A static gate drive cannot
close it, because the gate swing that the -8 dBm row needs puts each gate
too far beyond mid in its device's blocking half-cycle once rf is large.
Four routes were read against the locked rows, each only as far as its
first deciding figure. Every route's parts are schematic elements on the
pins of the extracted core (rf, grf, gate_n, gate_p, mid, vbat), so that
the core keeps the match that L1 was tuned for, except route C, whose new
rectifier devices are not drawn. Every figure below comes from the present
core at M1 L 0.48 um with the design files of commit 8f882a6. Command::

   make routes

which runs ``routes-zero``, ``routes-a``, ``routes-b`` and ``routes-c`` in
that order (``ROUTE_JOBS`` runs at once, 4 by default). The records of
routes A, B and C are doc/routes/route_a.rst, route_b.rst and route_c.rst.

.. list-table::
   :header-rows: 1

   * - Route
     - Parts
     - First deciding figure
     - Result
     - Verdict
   * - 0, rf limiter alone
     - a linear shunt at rf behind a MIM block, set by the worst sensed
       pair, with ideal control and then with a 5 V native shunt device
     - stress over the run at 5 dBm into 1.5 V and through a 3 dB step,
       with PCE at 0 dBm into 1.2 V held, ss_cold and ff_hot
     - At 1.88 V the run reads 1.958 V at ss_cold, 5 dBm, but the PCE at
       0 dBm into 1.2 V falls to 29.6%. At 1.95 V that PCE holds (50.2%)
       and 5 dBm reads 2.003 to 2.013 V. A 3 dB step to 5 dBm reads 2.008
       to 2.143 V at both. A limiter gated by input power and a set point
       that follows the cell miss as well.
     - misses (stability and window)
   * - A, gate compression by the RF
     - thick-oxide varactors in series with CBN and CBP, biased by an ideal
       control that also drives an ideal rf shunt, free gates
     - stress over a free-gate run and net charge, ss_cold, 5 dBm, 1.5 V
     - 1.960 V over 26,000 cycles, but the cell discharges by 0.09 uA once
       the gate means decay (settled state 1.0 uA at 1.965 V)
     - misses (no charge)
   * - B, asymmetric swing from MOS capacitors
     - pfet_01v8_lvt and nfet_01v8_lvt capacitors from each gate to a
       DC-blocked node near mid, with bias lines
     - charge at ss_cold, -8 dBm into 1.2 V
     - -0.13 uA with both sizings (4.41 uA without the parts)
     - misses (charge_m8dbm)
   * - C, thick-oxide rectifier devices
     - pfet_g5v0d10v5 and nfet_g5v0d10v5 at L 0.5 um, L1, L2 and the gate
       coupling retuned, schematic core
     - charge at ss_cold, -8 dBm into 1.2 V after an L1 retune
     - 0.009 uA at best (37 points), -0.46 and -2.69 uA at tt and ff_hot
     - misses (charge_m8dbm)

No route meets every locked row, so no drive block is built and the row
stays pending with its best figure (doc/stress/rf_limiter.rst).

Route 0 with ideal control
~~~~~~~~~~~~~~~~~~~~~~~~~~

study/routes/zero/ideal.sp is study/limiter/shunt.sp with the fixed shunt
replaced by an ideal control (study/routes/zero/control.inc). A behavioural
source reads the largest of the six terminal pairs of M1 and M2 without
loading them. A peak detector follows it within a fraction of a cycle and
releases over 2,000 cycles, and two one-cycle sections smooth the result.
The shunt's conductance rises by ``gain`` (S/V) with the smoothed pair above
``vset``, behind the same 100 x 100 um MIM block as the set-point bench.
The port source ramps up over 100 cycles as in every pce run, and for the
step points it jumps by 3 dB at cycle 600 of 1,000 (``step_db``,
``step_cycle``).

The smoothing is needed. A first version of the deck without it modulated
the conductance within each cycle and so clipped rf at its crests: at
ss_cold, 5 dBm into 1.5 V and 1 S/V the pair read 1.949 V but the cell
discharged by 19.5 uA. Proportional gains of 0.3 S/V and 1 S/V oscillated
with the smoothing in place (S11 of -3.3 and -0.9 dB and no net charge), so
0.1 S/V is used. Those were single runs of earlier versions of the deck and
are not part of ``make routes``. An integrating control (``rate``) removes
the proportional offset and holds the pair at its set point, but it follows
the ramp too slowly. At ss_cold, 5 dBm into 1.5 V, with ``--at vset=1.96
--at rate=2.4e8 --at release=200`` and a gain of 0.1 or 0.3 S/V, the run
reached 2.096 and 2.193 V, and 2.091 V with five times the rate, while its
control held the smoothed pair at 1.96 V with 3.4 to 5.2 uA of charge.

The smoothing is not what sets the step's overshoot. With both sections cut
to 0.2 cycles, four runs of::

   signoff sim study/routes/zero/harvester.toml ideal --corner ss_cold --at pin_dbm=5 --at vdd=1.5 --at step_db=0,3 --at vset=1.95 --at gain=0.1,0.3 --at smoothing=0.2 --samples 0 -j 4 --out build/routes/zero/smoothing

the 3 dB step read 2.068 V over the run against a
settled pair of 2.002 V at 0.1 S/V, an overshoot of 66 mV where the 1-cycle
sections gave 146 mV. At 0.3 S/V the loop still oscillated (8.6 mS of
shunt, S11 of -3.0 dB and 0.3 to 0.7 uA of charge), so the gain is limited
by the match and gate network rather than by the smoothing.

study/routes/zero/route.py runs each point at ss_cold and ff_hot and writes
build/routes/zero/NAME/table.rst. A run whose cell current drifts by more
than 0.5% between its last two windows has no settled figures, and the
table then gives the figures of its last window (study/routes/zero/window.inc),
with the bench's note. Such figures are not settled and only show a trend.
The verdicts below rest on settled runs, except where the text says so.
Stress is the largest pair over the whole run from RF
turn-on, the net charge and PCE are the last window's, and the shunt is the
conductance over the last 100 cycles.

The RF-off drain was not simulated with route 0's parts. The ideal control
draws no current and the shunt is DC-blocked, so the drain stays the core's
365.8 nA at ff_hot, 1.5 V (``make sweep``, doc/idle.csv), and a real
control's own current is not known. Routes A, B and C stopped before their
drain was read.

Set point 1.88 V, ``python3 study/routes/zero/route.py --bench ideal --out
build/routes/zero/p188 --set vset=1.88 --set gain=0.1``, 14 runs of 80 to
150 s:

.. csv-table::
   :header: "Point", "Stress over run (V)", "Net charge (uA)", "PCE (%)", "S11 (dB)", "rf amplitude (V)", "Sensed pair at end (V)", "Shunt (mS)", "Notes"

   "ss_cold, 5 dBm, 1.5 V", "1.958", "0.97", "0.0", "-4.62", "0.870", "1.938", "5.65", "settled"
   "ss_cold, 0 dBm, 1.5 V", "1.938", "0.13", "0.0", "-8.92", "0.853", "1.915", "2.94", "settled"
   "ss_cold, 5 dBm, 1.2 V", "1.918", "313.24", "11.9", "-5.38", "0.926", "1.913", "3.40", "settled"
   "ss_cold, 0 dBm, 1.2 V", "1.893", "247.02", "29.6", "none", "none", "1.889", "0.86", "DUT dut not settled: the cell current drifts 1.40044 % between the last two windows"
   "ss_cold, -8 dBm, 1.2 V", "1.652", "4.41", "3.3", "-2.63", "0.766", "1.652", "0.00", "settled"
   "ss_cold, step 2 to 5 dBm, 1.5 V", "2.114", "0.93", "0.0", "none", "none", "1.936", "5.68", "DUT dut not settled: xdut.gate_p ends 2.58181 mV from its operating point"
   "ss_cold, step -3 to 0 dBm, 1.5 V", "2.063", "0.06", "0.0", "-8.89", "0.851", "1.903", "2.94", "settled"
   "ff_hot, 5 dBm, 1.5 V", "1.947", "20.78", "1.0", "none", "none", "1.939", "5.19", "DUT dut not settled: the cell current drifts 2.23222 % between the last two windows"
   "ff_hot, 0 dBm, 1.5 V", "1.921", "2.90", "0.4", "none", "none", "1.900", "2.55", "DUT dut not settled: the cell current drifts 2.60128 % between the last two windows"
   "ff_hot, 5 dBm, 1.2 V", "1.905", "619.13", "23.5", "-5.21", "0.943", "1.901", "2.05", "settled"
   "ff_hot, 0 dBm, 1.2 V", "1.870", "439.08", "52.7", "-8.82", "0.916", "1.850", "0.00", "settled"
   "ff_hot, -8 dBm, 1.2 V", "1.616", "11.83", "9.0", "-3.23", "0.730", "1.579", "0.00", "settled"
   "ff_hot, step 2 to 5 dBm, 1.5 V", "2.008", "24.05", "1.1", "-4.94", "0.878", "1.928", "5.12", "settled"
   "ff_hot, step -3 to 0 dBm, 1.5 V", "1.965", "3.41", "0.5", "none", "none", "1.914", "2.51", "DUT dut not settled: the cell current drifts 1.53348 % between the last two windows DUT dut not settled: xdut.gate_p ends 3.52909 mV from its operating point"

Set point 1.95 V, the same with ``--set vset=1.95``:

.. csv-table::
   :header: "Point", "Stress over run (V)", "Net charge (uA)", "PCE (%)", "S11 (dB)", "rf amplitude (V)", "Sensed pair at end (V)", "Shunt (mS)", "Notes"

   "ss_cold, 5 dBm, 1.5 V", "2.013", "6.40", "0.3", "-4.96", "0.916", "2.008", "5.22", "settled"
   "ss_cold, 0 dBm, 1.5 V", "1.991", "1.49", "0.2", "-10.07", "0.901", "1.976", "2.60", "settled"
   "ss_cold, 5 dBm, 1.2 V", "1.980", "476.44", "18.1", "-5.56", "0.962", "1.975", "2.56", "settled"
   "ss_cold, 0 dBm, 1.2 V", "1.946", "418.11", "50.2", "-9.53", "0.961", "1.943", "0.00", "settled"
   "ss_cold, -8 dBm, 1.2 V", "1.652", "4.41", "3.3", "-2.63", "0.766", "1.652", "0.00", "settled"
   "ss_cold, step 2 to 5 dBm, 1.5 V", "2.143", "6.98", "0.3", "-4.98", "0.916", "1.997", "5.20", "settled"
   "ss_cold, step -3 to 0 dBm, 1.5 V", "2.084", "1.54", "0.2", "none", "none", "1.972", "2.70", "DUT dut not settled: the cell current drifts 0.605397 % between the last two windows"
   "ff_hot, 5 dBm, 1.5 V", "2.003", "81.66", "3.9", "none", "none", "1.996", "4.52", "DUT dut not settled: the cell current drifts 0.561294 % between the last two windows"
   "ff_hot, 0 dBm, 1.5 V", "1.987", "33.59", "5.0", "none", "none", "1.965", "2.01", "DUT dut not settled: the cell current drifts 1.17936 % between the last two windows"
   "ff_hot, 5 dBm, 1.2 V", "1.968", "818.10", "31.0", "-5.15", "0.998", "1.962", "1.03", "settled"
   "ff_hot, 0 dBm, 1.2 V", "1.870", "439.08", "52.7", "-8.82", "0.916", "1.850", "0.00", "settled"
   "ff_hot, -8 dBm, 1.2 V", "1.616", "11.83", "9.0", "-3.23", "0.730", "1.579", "0.00", "settled"
   "ff_hot, step 2 to 5 dBm, 1.5 V", "2.074", "83.96", "4.0", "none", "none", "1.994", "4.49", "DUT dut not settled: the cell current drifts 4.81971 % between the last two windows"
   "ff_hot, step -3 to 0 dBm, 1.5 V", "2.008", "27.48", "4.1", "none", "none", "1.968", "2.09", "DUT dut not settled: the cell current drifts 34.1609 % between the last two windows"

The two set points bracket what a proportional limiter can do. At 1.88 V
the 5 dBm rows hold (1.958 V over the run at ss_cold into 1.5 V, with
0.97 uA of charge), but the limiter acts at 0 dBm into a 1.2 V cell, whose
pair reads 1.946 V unlimited at ss_cold. A shunt of 0.86 mS there takes
about a third of the available power (by hand), and the last window reads
29.6% PCE there against the 40% row. That run did not settle, but its drift
of 1.4% moves the PCE by about 0.4 points. At 1.95 V the limiter
stays idle at 0 dBm into 1.2 V (50.2%), and the pair at 5 dBm rises to the
set point plus the shunt over the gain, 2.003 to 2.013 V into 1.5 V. A 3 dB
step overshoots the settled pair by 40 to 180 mV at both set points, to
2.008 to 2.143 V when it steps to 5 dBm. The window for the set point at a 1.2 V cell lies between
1.946 V (the static stress at 0 dBm, ss_cold) and 1.98 V less the loop's
overshoot, which is already larger than the window.

A limiter that stays idle at 0 dBm into a 1.2 V cell could use a lower set
point at 5 dBm. The same deck reads such a limiter with ``gate_dbm``: the
shunt stays open while the available power, ramp and step included, is
below 2.5 dBm, as an ideal power detector would hold it. ``python3
study/routes/zero/route.py --bench ideal --out build/routes/zero/gated
--set vset=1.90 --set gain=0.1 --set gate_dbm=2.5``:

.. csv-table::
   :header: "Point", "Stress over run (V)", "Net charge (uA)", "PCE (%)", "S11 (dB)", "rf amplitude (V)", "Sensed pair at end (V)", "Shunt (mS)", "Notes"

   "ss_cold, 5 dBm, 1.5 V", "2.322", "1.68", "0.1", "-4.71", "0.883", "1.956", "5.53", "settled"
   "ss_cold, 0 dBm, 1.5 V", "2.233", "369.65", "55.4", "-10.43", "1.067", "2.231", "0.00", "settled"
   "ss_cold, 5 dBm, 1.2 V", "2.029", "357.00", "13.5", "-5.44", "0.936", "1.934", "3.16", "settled"
   "ss_cold, 0 dBm, 1.2 V", "1.946", "418.11", "50.2", "-9.53", "0.961", "1.943", "0.00", "settled"
   "ss_cold, -8 dBm, 1.2 V", "1.652", "4.41", "3.3", "-2.63", "0.766", "1.652", "0.00", "settled"
   "ss_cold, step 2 to 5 dBm, 1.5 V", "2.307", "1.09", "0.1", "none", "none", "1.954", "5.83", "DUT dut not settled: the cell current drifts 1.31837 % between the last two windows"
   "ss_cold, step -3 to 0 dBm, 1.5 V", "2.251", "369.65", "55.4", "-10.43", "1.067", "2.231", "0.00", "settled"
   "ff_hot, 5 dBm, 1.5 V", "4.209", "-2407.46", "-114.2", "none", "none", "4.185", "228.62", "DUT dut not settled: the cell current drifts 0.686666 % between the last two windows DUT dut not settled: xdut.gate_n ends -7.57396 mV from its operating point DUT dut not settled: xdut.gate_p ends -5.75107 mV from its operating point"
   "ff_hot, 0 dBm, 1.5 V", "2.160", "372.78", "55.9", "-9.32", "1.021", "2.137", "0.00", "settled"
   "ff_hot, 5 dBm, 1.2 V", "1.951", "675.97", "25.7", "-5.22", "0.959", "1.920", "1.76", "settled"
   "ff_hot, 0 dBm, 1.2 V", "1.870", "439.08", "52.7", "-8.82", "0.916", "1.850", "0.00", "settled"
   "ff_hot, -8 dBm, 1.2 V", "1.616", "11.83", "9.0", "-3.23", "0.730", "1.579", "0.00", "settled"
   "ff_hot, step 2 to 5 dBm, 1.5 V", "4.213", "-2407.25", "-114.2", "none", "none", "4.187", "228.63", "DUT dut not settled: the cell current drifts 0.7337 % between the last two windows DUT dut not settled: xdut.gate_n ends -7.82652 mV from its operating point DUT dut not settled: xdut.gate_p ends -5.59568 mV from its operating point"
   "ff_hot, step -3 to 0 dBm, 1.5 V", "2.150", "372.79", "55.9", "-9.32", "1.021", "2.137", "0.00", "settled"

It keeps the 0 dBm point into 1.2 V (50.2% at ss_cold), but a 1.5 V cell
passes 2.2 to 2.3 V on the ramp before the shunt engages, because the pairs
already exceed 1.98 V at 0 dBm there, and the row counts from RF turn-on.
At ff_hot, 5 dBm into 1.5 V the shunt engaged at once at full gain and the
loop latched: the shunt rose to 229 mS, M2 conducted backwards, the cell
lost 2.4 mA and the pairs read 4.2 V. A sensed pair that the shunt cannot
lower (mid to a rail, once a device conducts backwards) makes the loop
regenerative, so a limiter must sense only the gate-to-rail pairs that rf
sets.

A set point that follows the cell, 1.95 V at 1.2 V and 1.88 V at 1.5 V
(``slope`` in volts a volt of cell), keeps the limiter idle at 0 dBm into
1.2 V and low at 1.5 V. ``python3 study/routes/zero/route.py --bench ideal
--out build/routes/zero/cell --set vset=1.95 --set slope=-0.2333 --set
gain=0.1``:

.. csv-table::
   :header: "Point", "Stress over run (V)", "Net charge (uA)", "PCE (%)", "S11 (dB)", "rf amplitude (V)", "Sensed pair at end (V)", "Shunt (mS)", "Notes"

   "ss_cold, 5 dBm, 1.5 V", "1.958", "0.81", "0.0", "-4.57", "0.870", "1.934", "5.70", "settled"
   "ss_cold, 0 dBm, 1.5 V", "1.938", "-0.04", "-0.0", "none", "none", "1.904", "2.99", "DUT dut not settled: the cell current drifts 0.807409 % between the last two windows"
   "ss_cold, 5 dBm, 1.2 V", "1.980", "476.44", "18.1", "-5.56", "0.962", "1.975", "2.56", "settled"
   "ss_cold, 0 dBm, 1.2 V", "1.946", "418.11", "50.2", "-9.53", "0.961", "1.943", "0.00", "settled"
   "ss_cold, -8 dBm, 1.2 V", "1.652", "4.41", "3.3", "-2.63", "0.766", "1.652", "0.00", "settled"
   "ss_cold, step 2 to 5 dBm, 1.5 V", "2.079", "0.83", "0.0", "-4.56", "0.870", "1.936", "5.71", "settled"
   "ss_cold, step -3 to 0 dBm, 1.5 V", "2.041", "0.19", "0.0", "none", "none", "1.909", "2.87", "DUT dut not settled: the cell current drifts 0.664793 % between the last two windows"
   "ff_hot, 5 dBm, 1.5 V", "1.942", "21.92", "1.0", "none", "none", "1.927", "5.16", "DUT dut not settled: the cell current drifts 1.18424 % between the last two windows"
   "ff_hot, 0 dBm, 1.5 V", "1.920", "2.99", "0.4", "none", "none", "1.909", "2.56", "DUT dut not settled: the cell current drifts 4.09635 % between the last two windows DUT dut not settled: xdut.gate_p ends 2.8274 mV from its operating point"
   "ff_hot, 5 dBm, 1.2 V", "1.968", "818.10", "31.0", "-5.15", "0.998", "1.962", "1.03", "settled"
   "ff_hot, 0 dBm, 1.2 V", "1.870", "439.08", "52.7", "-8.82", "0.916", "1.850", "0.00", "settled"
   "ff_hot, -8 dBm, 1.2 V", "1.616", "11.83", "9.0", "-3.23", "0.730", "1.579", "0.00", "settled"
   "ff_hot, step 2 to 5 dBm, 1.5 V", "2.033", "21.19", "1.0", "-4.90", "0.879", "1.930", "5.18", "settled"
   "ff_hot, step -3 to 0 dBm, 1.5 V", "1.957", "4.08", "0.6", "none", "none", "1.916", "2.49", "DUT dut not settled: the cell current drifts 1.24216 % between the last two windows"

Every static pair stays at or below 1.98 V, the worst at 1.980 V (ss_cold,
5 dBm into 1.2 V) with no margin, and the PCE at 0 dBm into 1.2 V holds. The
3 dB steps to 5 dBm, both settled runs, still reach 2.033 and 2.079 V. The
charge at ss_cold, 0 dBm into 1.5 V is about zero: its run did not settle,
and its last window reads -0.04 uA while the drift test's bound there is
about 0.3 uA, so the sign is not known.

Route 0 with real devices
~~~~~~~~~~~~~~~~~~~~~~~~~

study/routes/zero/device.sp keeps the ideal control but replaces the ideal
shunt by a real one: an nfet_05v0_nvt (W 150 um, L 0.9 um) whose channel
terminals are DC-blocked by 70 x 70 um MIMs and held at vbat through
1 Mohm, so that no junction on the rf swing is forward-biased. Two
15 x 15 um MIMs carry half the channel's swing onto the gate, so that the
channel conducts alike in both half-cycles. The gate's DC comes from the
control through 2 kohm, ``offset`` above vbat at the set point and rising
by ``gain`` volts a volt of sensed pair. ``python3
study/routes/zero/route.py --bench device --out build/routes/zero/device_off
--set vset=1.92 --set offset=-0.3 --set gain=15``:

.. csv-table::
   :header: "Point", "Stress over run (V)", "Net charge (uA)", "PCE (%)", "S11 (dB)", "rf amplitude (V)", "Sensed pair at end (V)", "Shunt (mS)", "Notes"

   "ss_cold, 5 dBm, 1.5 V", "2.010", "1.42", "0.1", "-3.35", "0.908", "1.978", "none", "settled"
   "ss_cold, 0 dBm, 1.5 V", "1.981", "1.12", "0.2", "none", "none", "1.963", "none", "DUT dut not settled: the cell current drifts 1.00036 % between the last two windows"
   "ss_cold, 5 dBm, 1.2 V", "1.965", "383.38", "14.5", "none", "none", "1.954", "none", "DUT dut not settled: the cell current drifts 0.525466 % between the last two windows"
   "ss_cold, 0 dBm, 1.2 V", "1.860", "219.13", "26.3", "-3.70", "0.904", "1.856", "none", "settled"
   "ss_cold, -8 dBm, 1.2 V", "1.262", "-0.08", "-0.1", "-1.64", "0.492", "1.261", "none", "settled"
   "ss_cold, step 2 to 5 dBm, 1.5 V", "2.161", "1.44", "0.1", "-3.29", "0.907", "1.984", "none", "settled"
   "ss_cold, step -3 to 0 dBm, 1.5 V", "2.149", "1.12", "0.2", "none", "none", "1.964", "none", "DUT dut not settled: the cell current drifts 0.989674 % between the last two windows"
   "ff_hot, 5 dBm, 1.5 V", "1.995", "14.27", "0.7", "none", "none", "1.973", "none", "DUT dut not settled: xdut.gate_p ends 2.39243 mV from its operating point"
   "ff_hot, 0 dBm, 1.5 V", "1.973", "11.43", "1.7", "none", "none", "1.945", "none", "DUT dut not settled: the cell current drifts 1.73908 % between the last two windows"
   "ff_hot, 5 dBm, 1.2 V", "1.947", "696.79", "26.4", "-3.94", "0.962", "1.935", "none", "settled"
   "ff_hot, 0 dBm, 1.2 V", "1.828", "299.19", "35.9", "-4.78", "0.867", "1.803", "none", "settled"
   "ff_hot, -8 dBm, 1.2 V", "1.315", "-0.84", "-0.6", "-2.01", "0.557", "1.312", "none", "settled"
   "ff_hot, step 2 to 5 dBm, 1.5 V", "2.123", "14.94", "0.7", "none", "none", "1.978", "none", "DUT dut not settled: the cell current drifts 0.877214 % between the last two windows"
   "ff_hot, step -3 to 0 dBm, 1.5 V", "2.083", "14.58", "2.2", "none", "none", "1.960", "none", "DUT dut not settled: the cell current drifts 9.55279 % between the last two windows DUT dut not settled: xdut.gate_p ends -2.02475 mV from its operating point"

The shunt's idle capacitance (about 0.3 pF from its junctions and bootstrap
capacitors) detunes the match: the cell discharges at -8 dBm at both
corners and the PCE at 0 dBm into 1.2 V falls to 26.3% at ss_cold. A first
run with the gate 0.2 V above vbat at the set point did the same (-0.08 and
-0.87 uA at -8 dBm). A real shunt therefore needs its idle load sized into
L1 and L2, as design review item L4 asks, before its set point matters.

The threshold of a real control sets the last figure. study/routes/zero/threshold.sp
reads each candidate device's gate voltage at 100 nA a square with 50 mV
across it (``signoff sim study/routes/zero/harvester.toml threshold
--corner tt,ss_cold,ff_hot``):

.. csv-table::
   :header: "Device", "tt, 27 C (V)", "ss_cold, 0 C (V)", "ff_hot, 70 C (V)", "Spread (V)"

   "nfet_g5v0d10v5, L 0.5 um", "0.800", "0.886", "0.693", "0.193"
   "pfet_g5v0d10v5, L 0.5 um", "-0.997", "-1.097", "-0.871", "0.226"
   "nfet_05v0_nvt, L 0.9 um", "0.104", "0.160", "0.029", "0.131"
   "nfet_01v8_lvt, L 0.25 um", "0.533", "0.578", "0.478", "0.100"
   "nfet_g5v0d10v5 less nfet_05v0_nvt", "0.696", "0.725", "0.664", "0.061"

Even the difference of two thresholds spreads by 61 mV, 8.8% of its value,
which is about 170 mV at a 1.95 V set point. The window at a 1.2 V cell is
under 34 mV, and at a 1.5 V cell 137 mV (the charge threshold at 1.843 V to
1.98 V), both before the loop's overshoot. Route 0 therefore needs a
reference of about 1% over the corners and 0 to 70 C, powered within the
drain's headroom or from the RF, and a loop faster than the 3 dB step. With
neither in hand, it misses.

Verdict
~~~~~~~

No route meets every locked row at ss_cold and ff_hot, so the stress row
stays out of reach with this doubler and the present drive. Route 0 came
nearest, with ideal control and a set point of 1.88 V (1.958 V over the run
at ss_cold, 5 dBm into 1.5 V), and it misses on two counts that a better
circuit alone would not mend: the set point at a 1.2 V cell must lie in a
window narrower than the loop's step overshoot, and no on-chip threshold
holds that window. Gating the limiter by input power fails on the ramp of a
1.5 V cell, and a set point that follows the cell leaves no margin at 5 dBm
into 1.2 V, leaves about zero charge at ss_cold, 0 dBm into 1.5 V and still
fails the step.

The study took about 240 minutes of core time on route 0 (nine sets of 14
runs, of which two were repeated when the window figures were added, and
about 20 single runs), 56 on route A, 8 on route B and 12 on route C.
