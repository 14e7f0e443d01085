Studies
=======

The harvester's rows are judged in CI at three corners (tt, ss_cold and
ff_hot), on the extracted rectifier core and with the gate hold of the
benches. Three studies run outside CI, because together they take well over
an hour of simulation: the safe input power sweep that rates device stress,
the shortest benches at the crossings of the specification's ranges, and the
long reference runs that check the gate hold. You run each one with a make
target. Every figure below names the run that made it, the view of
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
     - 31 nH
     - two low-pass sections of 10 kohm and 1 pF
     - drawn by ``make layout`` and simulated extracted (capacitance only), or
       its schematic with ``--schematic``, with the well junction cards of
       spice/harvester.spice at the drawn areas
     - crossings and safe input power, extracted and schematic; long
       reference at ss_cold, -8 dBm, schematic and extracted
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
terminals of M1 or M2 over the whole 1,000-cycle run, RF turn-on included.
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

Present design, runs of ``make safe-power STOP_ABOVE=1 STUDY_JOBS=5``
(42 pce runs, 67 min of core time, 19 min of wall time).
Every sweep stopped at its first point above 1.98 V, so the points above it
were not run. The pair is the terminal pair that sets ``stress_v``.

.. csv-table::
   :header: "Corner", "Cell (V)", "Safe power (dBm)", "Stress there (V)", "Pair", "Next step (dBm)", "Stress there (V)", "Pair"

   "tt", "1.2", "-1", "1.969", "M2 gate-vbat", "-0.5", "1.987", "M2 gate-vbat"
   "tt", "1.5", "-8", "1.970", "M2 gate-vbat", "-7.5", "2.020", "M2 gate-vbat"
   "ss_cold", "1.2", "-3.5", "1.968", "M2 gate-vbat", "-3", "1.983", "M2 gate-vbat"
   "ss_cold", "1.5", "-8.5", "1.938", "M2 gate-vbat", "-8", "2.003", "M2 gate-vbat"
   "ff_hot", "1.2", "0", "1.961", "M2 gate-vbat", "0.5", "1.983", "M2 gate-vbat"
   "ff_hot", "1.5", "-7.5", "1.967", "M2 gate-vbat", "-7", "2.000", "M1 gate-vss"

The sweep, ``stress_v`` in volts. ``not run`` marks the points above the
first one over 1.98 V and the points below -4 dBm of sweeps that needed no
extension. No sweep ran the points from -6.5 to -4.5 dBm, so those lines
are left out.

.. csv-table::
   :header: "Input (dBm)", "tt 1.2 V", "tt 1.5 V", "ss_cold 1.2 V", "ss_cold 1.5 V", "ff_hot 1.2 V", "ff_hot 1.5 V"

   "-10", "not run", "1.738", "not run", "1.749", "not run", "1.726"
   "-9.5", "not run", "1.795", "not run", "1.809", "not run", "1.778"
   "-9", "not run", "1.853", "not run", "1.873", "not run", "1.829"
   "-8.5", "not run", "1.911", "not run", "1.938", "not run", "1.881"
   "-8", "not run", "1.970", "not run", "2.003", "not run", "1.929"
   "-7.5", "not run", "2.020", "not run", "not run", "not run", "1.967"
   "-7", "not run", "not run", "not run", "not run", "not run", "2.000"
   "-4", "1.879", "2.179", "1.954", "2.254", "1.823", "2.121"
   "-3.5", "1.893", "not run", "1.968", "not run", "1.836", "not run"
   "-3", "1.907", "not run", "1.983", "not run", "1.849", "not run"
   "-2.5", "1.921", "not run", "not run", "not run", "1.864", "not run"
   "-2", "1.936", "not run", "not run", "not run", "1.881", "not run"
   "-1.5", "1.952", "not run", "not run", "not run", "1.900", "not run"
   "-1", "1.969", "not run", "not run", "not run", "1.919", "not run"
   "-0.5", "1.987", "not run", "not run", "not run", "1.940", "not run"
   "0", "not run", "not run", "not run", "not run", "1.961", "not run"
   "0.5", "not run", "not run", "not run", "not run", "1.983", "not run"

Schematic
~~~~~~~~~

Present design, runs of ``make safe-power SCHEMATIC=1 STUDY_JOBS=3``
(150 pce runs, 32 min of core time, 11 min of wall time). Every
point of the grid and of the extensions was run.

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
worst of the three corners at each cell voltage. The schematic figures are
given for comparison only.

.. list-table::
   :header-rows: 1

   * - Cell
     - Safe input power, extracted
     - Set at
     - Schematic
   * - 1.2 V
     - -3.5 dBm
     - ss_cold, M2 gate to vbat (1.968 V)
     - -0.5 dBm (ss_cold)
   * - 1.5 V
     - -8.5 dBm
     - ss_cold, M2 gate to vbat (1.938 V)
     - -5 dBm (ss_cold and ff_hot)

The schematic rates 3 to 3.5 dB higher than the extracted core, so a rating
taken from the schematic would be optimistic. Every point of both sweeps
printed its figure, so the gap of unsettled points that limited the
superseded design's rating at a 1.5 V cell (-7.5 to -5.5 dBm) no longer
occurs. On the extracted core M2's gate to vbat sets the rating at every
corner and cell voltage.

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

Results of the present design, each cell giving the extracted figure first
and the schematic one second (``make crossings``, 36 runs, 54 min of
core time, and ``make crossings SCHEMATIC=1``, 36 runs, 7 min). The
bias column of a pce run is the bias current with RF on.

.. csv-table::
   :header: "Crossing", "Bench", "PCE (%)", "Cell current (uA)", "S11 (dB)", "Stress (V)", "Drain (nA)", "Bias (nA)", "Missed (extracted / schematic)"

   "ss at 70 C", "pce 0 dBm, 1.2 V", "56.31 / 53.22", "469.23 / 443.51", "-12.35 / -10.86", "2.033 / 1.994", "", "81.4 / 82.2", ""
   "ss at 70 C", "pce 5 dBm, 1.5 V", "48.71 / 52.72", "1026.80 / 1111.30", "-6.63 / -8.71", "2.621 / 2.500", "", "101.8 / 102.8", "stress_5dbm / stress_5dbm"
   "ss at 70 C", "pce -8 dBm, 1.2 V", "13.81 / -0.06", "18.24 / -0.08", "-3.69 / -0.75", "1.755 / 1.472", "", "81.4 / 82.2", "none / charge_m8dbm"
   "ss at 70 C", "idle, 1.5 V", "", "", "", "", "109.7 / 110.8", "101.9 / 102.8", ""
   "ff at 0 C", "pce 0 dBm, 1.2 V", "58.06 / 53.91", "483.83 / 449.29", "-12.93 / -10.13", "1.972 / 1.924", "", "105.5 / 106.5", ""
   "ff at 0 C", "pce 5 dBm, 1.5 V", "49.41 / 53.68", "1041.60 / 1131.70", "-6.69 / -8.57", "2.559 / 2.450", "", "131.8 / 133.2", "stress_5dbm / stress_5dbm"
   "ff at 0 C", "pce -8 dBm, 1.2 V", "13.55 / -0.08", "17.90 / -0.11", "-3.58 / -0.61", "1.728 / 1.423", "", "105.5 / 106.5", "none / charge_m8dbm"
   "ff at 0 C", "idle, 1.5 V", "", "", "", "", "135.2 / 136.4", "131.9 / 133.2", ""
   "ff at 1.2 V", "pce 0 dBm, 1.2 V", "55.53 / 55.50", "462.77 / 462.52", "-10.77 / -11.95", "1.961 / 1.933", "", "101.7 / 102.7", ""
   "ff at 1.2 V", "pce 5 dBm, 1.2 V", "40.05 / 44.43", "1055.50 / 1170.90", "-5.37 / -7.09", "2.227 / 2.128", "", "101.6 / 102.7", "stress_5dbm / stress_5dbm"
   "ff at 1.2 V", "pce -8 dBm, 1.2 V", "17.12 / -0.14", "22.62 / -0.18", "-4.34 / -0.68", "1.702 / 1.420", "", "101.7 / 102.7", "none / charge_m8dbm"
   "ff at 1.2 V", "idle, 1.2 V", "", "", "", "", "257.2 / 254.5", "101.7 / 102.7", ""
   "sf at 27 C", "pce 0 dBm, 1.2 V", "55.82 / 51.84", "465.17 / 432.02", "-13.34 / -10.42", "2.086 / 1.995", "", "91.9 / 92.8", ""
   "sf at 27 C", "pce 5 dBm, 1.5 V", "49.88 / 52.79", "1051.70 / 1112.90", "-7.06 / -8.79", "2.657 / 2.545", "", "114.8 / 116.0", "stress_5dbm / stress_5dbm"
   "sf at 27 C", "pce -8 dBm, 1.2 V", "14.30 / -0.08", "18.89 / -0.10", "-3.67 / -0.73", "1.777 / 1.458", "", "91.9 / 92.8", "none / charge_m8dbm"
   "sf at 27 C", "idle, 1.5 V", "", "", "", "", "115.5 / 116.6", "114.9 / 115.9", ""
   "fs at 27 C", "pce 0 dBm, 1.2 V", "55.50 / 54.22", "462.51 / 451.87", "-11.05 / -11.95", "1.985 / 1.989", "", "91.8 / 92.8", ""
   "fs at 27 C", "pce 5 dBm, 1.5 V", "46.60 / 52.23", "982.49 / 1101.20", "-6.08 / -8.49", "2.558 / 2.455", "", "114.8 / 115.9", "stress_5dbm / stress_5dbm"
   "fs at 27 C", "pce -8 dBm, 1.2 V", "8.96 / -0.07", "11.83 / -0.09", "-3.76 / -0.67", "1.756 / 1.425", "", "91.8 / 92.8", "none / charge_m8dbm"
   "fs at 27 C", "idle, 1.5 V", "", "", "", "", "130.5 / 131.3", "114.9 / 115.9", ""
   "tt, high passives", "pce 0 dBm, 1.2 V", "57.40 / 53.91", "478.32 / 449.29", "-12.27 / -10.57", "2.003 / 1.965", "", "80.7 / 81.5", ""
   "tt, high passives", "pce 5 dBm, 1.5 V", "49.23 / 53.30", "1037.80 / 1123.70", "-6.48 / -8.47", "2.583 / 2.468", "", "100.8 / 101.8", "stress_5dbm / stress_5dbm"
   "tt, high passives", "pce -8 dBm, 1.2 V", "14.72 / -0.06", "19.44 / -0.08", "-3.76 / -0.70", "1.749 / 1.458", "", "80.6 / 81.5", "none / charge_m8dbm"
   "tt, high passives", "idle, 1.5 V", "", "", "", "", "104.1 / 105.0", "100.9 / 101.8", ""
   "tt, low passives", "pce 0 dBm, 1.2 V", "57.23 / 52.58", "476.94 / 438.13", "-13.57 / -10.00", "2.008 / 1.950", "", "107.8 / 108.8", ""
   "tt, low passives", "pce 5 dBm, 1.5 V", "49.48 / 53.09", "1043.20 / 1119.20", "-6.97 / -8.80", "2.595 / 2.486", "", "134.7 / 136.1", "stress_5dbm / stress_5dbm"
   "tt, low passives", "pce -8 dBm, 1.2 V", "12.18 / -0.09", "16.09 / -0.11", "-3.42 / -0.65", "1.745 / 1.438", "", "107.8 / 108.8", "none / charge_m8dbm"
   "tt, low passives", "idle, 1.5 V", "", "", "", "", "137.9 / 139.2", "134.7 / 136.0", ""
   "ss at 0 C, low passives", "pce 0 dBm, 1.2 V", "55.25 / 48.98", "460.40 / 408.15", "-15.07 / -9.36", "2.090 / 2.002", "", "112.8 / 114.0", ""
   "ss at 0 C, low passives", "pce 5 dBm, 1.5 V", "50.11 / 52.19", "1056.50 / 1100.30", "-7.50 / -9.02", "2.653 / 2.554", "", "141.0 / 142.4", "stress_5dbm / stress_5dbm"
   "ss at 0 C, low passives", "pce -8 dBm, 1.2 V", "7.25 / -0.09", "9.57 / -0.12", "-2.96 / -0.70", "1.790 / 1.449", "", "112.8 / 114.0", "none / charge_m8dbm"
   "ss at 0 C, low passives", "idle, 1.5 V", "", "", "", "", "141.1 / 142.5", "141.1 / 142.4", ""
   "ff at 70 C, high passives", "pce 0 dBm, 1.2 V", "55.05 / 57.02", "458.72 / 475.20", "-9.65 / -12.42", "1.961 / 1.955", "", "76.1 / 76.9", ""
   "ff at 70 C, high passives", "pce 5 dBm, 1.5 V", "45.13 / 52.75", "951.42 / 1112.10", "-5.58 / -8.16", "2.566 / 2.441", "", "95.1 / 96.1", "stress_5dbm / stress_5dbm"
   "ff at 70 C, high passives", "pce -8 dBm, 1.2 V", "18.85 / -0.10", "24.90 / -0.13", "-4.61 / -0.75", "1.717 / 1.447", "", "76.1 / 76.9", "none / charge_m8dbm"
   "ff at 70 C, high passives", "idle, 1.5 V", "", "", "", "", "286.4 / 282.9", "95.2 / 96.1", ""

On the extracted core one row misses, at every crossing:

- stress_5dbm, from 2.23 V (ff at 1.2 V) to 2.66 V (sf at 27 C). The row is
  out of reach in this doubler and pending, and the safe input power above
  rates the consequence.

Every other row is met at every crossing on the extracted core, the -8 dBm
points included. Each of those now prints its figure (drift 0.017% to
0.14%), and the cell charges with 9.6 uA (ss at 0 C, low passives) to
24.9 uA (ff at 70 C, high passives).

On the schematic two rows miss, at every crossing:

- stress_5dbm, from 2.13 V (ff at 1.2 V) to 2.55 V (ss at 0 C, low
  passives), for the same reason.
- charge_m8dbm, from -0.077 uA (tt, high passives) to -0.180 uA (ff at
  1.2 V). The cell discharges slightly at -8 dBm, because the 31 nH match is
  tuned for the extracted core and S11 on the schematic is only -0.6 to
  -0.8 dB there, so the rectifier barely conducts. This miss belongs to the
  schematic view. The row is judged on the extracted core, where it is met.

Several figures lie close to a limit without a row to miss. On the extracted
core ``stress_v`` at 0 dBm and 1.2 V exceeds 1.98 V at six crossings, up to
2.090 V at ss at 0 C with low passives (the stress row is specified at
5 dBm, and the extracted safe input power at 1.2 V is -3.5 dBm at ss_cold).
S11 at 5 dBm is -5.37 dB at ff at 1.2 V and -5.58 dB at ff at 70 C with
high passives (the S11 rows are specified at 0 dBm).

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
``--schematic``. They have not been rerun on the present design. The
last row is ``make reference-slow-m8dbm`` on the present design
(14.3 min of wall time for both runs).

On the present design the held bench at ss_cold, -8 dBm, 1.2 V prints its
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

The last row is the reference at a point where the present design charges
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
the second one. On the present design the -8 dBm points of the extracted crossings drift by
0.017% to 0.14%, well under the 0.5% allowed, and every one prints its figure.

Not run
-------

- The long reference runs on the extracted core, at any point, because each
  would take more than two hours of one core.
- The long references at tt, 0 dBm and at ss_cold, 5 dBm on the present
  design. Their records above belong to the superseded design.
- The extracted safe power points above the first point over 1.98 V of each
  sweep (``STOP_ABOVE=1``). They do not bear on the rating.
- Mismatch samples (every study runs with ``--samples 0``).

Input power sweep
-----------------

The sweep runs the pce bench on the extracted core at seven input powers
(-10 to 5 dBm in 2.5 dB steps), at tt, ss_cold and ff_hot and with 1.2 and
1.5 V cells, 42 runs in all. It then runs the behavioural model alone at the
same points (the model_curve bench, block simulations at each corner and
cell) and the RF-off bench at every corner and cell. study/sweep.py collects
the runs into doc/sweep.csv, doc/stress_pairs.csv, doc/model_sweep.csv and
doc/idle.csv, each of which lists its failed runs in its header, and
``make datasheet`` draws the datasheet plots from them.

Commands::

   make sweep SWEEP_JOBS=5
   make datasheet

Present design, run on 8 cores. The 42 pce runs took 15 minutes with five
jobs, and every one settled, so no table lists a failure. The model and
RF-off steps were run again by their own ``signoff sim`` lines of the target
after the model changed, and study/sweep.py was rerun on the kept pce runs.
The datasheet (doc/datasheet.rst) tabulates the results, and doc/model.rst
gives the model's error at every point.

Note that ``signoff sim`` exits non-zero on every step of this sweep,
because the stress row is open and several points lie outside the rows that
apply at 0 dBm (S11 at -10 dBm, for example). The target ignores those exit
codes and study/sweep.py judges each run by its figures.
