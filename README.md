# lucidrectifier: 915 MHz RF harvester for SKY130

lucidrectifier is the RF power input of a sensor tag chip on SKY130. A
single-stage Dickson doubler with passive adaptive threshold compensation
charges a 1.2 to 1.5 V rechargeable cell from a 50 ohm port at 915 MHz. A
second board coil (L2) and two MIM DC-block capacitors drive the rectifier
gates with an amplified, in-phase copy of the RF input, and a high-resistance
poly divider from the cell sets their DC levels. A lumped L-match (board coil
L1, on-chip MIM C1) transforms 50 ohm up to the rectifier's input resistance.
The technique follows Karami and Moez, "A Highly-Efficient RF Energy Harvester
Using Passively-Produced Adaptive Threshold Voltage Compensation" (Sections III
to V).

```
 50 ohm port     board              |                 chip
  (~)--[50R]--+--[ L1 ]--+----------+-- rf --+--[C1]-- vss
              |          |          |        +--[CR]-- mid --+-- M1 pfet_01v8_lvt -- vss
              |          +--[ L2 ]--+-- grf -+--[CBP]-- gate_p
              |                     |        +--[CBN]-- gate_n -- M2 nfet_01v8_lvt -- vbat
              |                     |  vbias --[RA]-- tapn --[RB]-- tapp --[RC]-- vss
              |                     |  tapn --[RGN]-- gate_n    tapp --[RGP]-- gate_p
        S11, Pavail here            |  bodies of M1 and M2 at mid, M2 in a deep n-well at vbat
```

## Results

The rectifier core is drawn (layout/rectifier_core.tcl, doc/layout.rst),
checked for DRC and LVS, extracted with capacitance and simulated in place of
its schematic in every row. The match (L1, C1) and the coils stay schematic,
because they are board parts and a trim site. The present design has M1
450/0.48 um, M2 90/0.25 um, taps 8.9% of vbias apart, L1 30.5 nH and L2
23 nH. Every figure below is from the extracted core, made by the commands
named under the table, which run the same benches and netlists as
`signoff run signoff/harvester.toml`. The user guide with the curves against
input power is doc/datasheet.rst.

| Figure | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| PCE, 0 dBm, 1.2 V | 40% or more | 53.4% | 50.2% | 52.7% | met | sweep |
| PCE, 0 dBm, 1.2 V, 8 mismatch samples | 40% or more | 53.36 to 53.39% | | | met | mismatch |
| PCE over the diode-tied rectifier | 10 points or more | 38.4 points | | | met | diode |
| Net charge, -8 dBm, 1.2 V | above 0 | 9.0 uA | 4.4 uA | 11.8 uA | met | sweep |
| Net charge, 0 and 5 dBm, 1.2 and 1.5 V, least | above 0 | 390 uA | 370 uA | 373 uA | met | sweep |
| S11, 0 dBm, 1.2 V | -8 dB or less at tt, -6 dB at every corner | -9.9 dB | -9.5 dB | -8.8 dB | met | sweep |
| S11, 0 dBm, 1.5 V | -6 dB or less | -10.9 dB | -10.4 dB | -9.3 dB | met | sweep |
| Largest voltage across a device, 0 dBm, 1.2 V | 1.98 V or less | 1.890 V | 1.946 V | 1.870 V | met | sweep |
| Largest voltage across a device, 5 dBm, 1.5 V | 1.98 V or less | 2.378 V | 2.442 V | 2.353 V | out of reach, pending | sweep |
| Cell drain, RF off, 1.5 V | 500 nA or less at ff_hot | | | 366 nA | met | idle |
| Bias current, 1.5 V | 200 nA or less at tt | 94.5 nA | | | met | idle |
| Model PCE against the transistors, -10 to 5 dBm, 1.2 V, largest error | 5 points or less | 3.24 points | 4.95 points | | met | sweep, model |

Runs: sweep is `make sweep` (doc/sweep.csv); idle is its RF-off step
(doc/idle.csv); model is `make sweep`'s model step (doc/model_sweep.csv)
and, at its worst point, `signoff sim signoff/harvester.toml model --corner
ss_cold --at pin_dbm=-2.5 --at vdd=1.2`, which read the same 4.95 points;
mismatch is `signoff sim signoff/harvester.toml pce --corner tt --at
pin_dbm=0 --at vdd=1.2 --samples 8`; diode is `signoff sim
signoff/harvester.toml diode --corner tt --at pin_dbm=0 --at vdd=1.2`. The
drawn core's own configuration (signoff/rectifier_core.toml, DRC, LVS and
pce_0dbm_core) passed in the clean-clone CI run of commit d6239cc, its PCE
row reading 50.2 to 53.4% (extracted).

The stretch figure (50% at tt) reads 53.4%. The row stress_0dbm (1.98 V at
0 dBm into 1.2 V) is met at every corner and at all nine crossings (1.864 to
1.947 V, `make crossings`, doc/studies.rst). The stress row at 5 dBm is out
of reach with a static drive in this doubler (doc/stress/, `make
stress-attempts`), and none of four drives that change with the RF keeps the
other rows (doc/studies.rst, Routes to the 5 dBm row, `make routes`), so the
IP carries a rating instead. The model row is met
with 0.05 points to spare (doc/model.rst, Agreement). The open items, with
their reasons, are in `signoff/pending`.

What the drive revision cost, against the first release (L1 31 nH, L2 29 nH,
M1 360/0.35 um, M2 60/0.25 um, taps 1.5% apart, from its CI run and its `make sweep`):

| Figure | First release | Present design |
|---|---|---|
| Stress, 0 dBm, 1.2 V, worst corner | 2.08 V (ss_cold) | 1.946 V (ss_cold) |
| Stress, 5 dBm, 1.5 V, worst corner | 2.64 V | 2.442 V |
| PCE, 0 dBm, 1.2 V, tt / ss_cold / ff_hot | 57.4 / 55.8 / 55.5% | 53.4 / 50.2 / 52.7% |
| Charge, -8 dBm, 1.2 V, ss_cold | 12.6 uA | 4.4 uA |
| RF-off drain, ff_hot, 1.5 V | 318 nA | 366 nA |
| S11, 0 dBm, 1.2 V, worst corner | -10.8 dB | -8.8 dB |
| Drain under weak RF, worst (ff_hot, 1.5 V) | 5.27 uA at -10 dBm | 3.94 uA at -10 dBm |

The static drive buys the stress at its operating point with a wider tap
separation, which raises the RF-off stack leakage, and pays for that leakage
with a longer M1, which costs PCE and sensitivity. The charge at -8 dBm falls
short of its 5 uA design aim at ss_cold, and the attempts are recorded in
doc/design_failures.rst (Margins of the static drive). Below its sensitivity
the IP drains the cell by up to 3.94 uA (RF off and weak RF in the
datasheet), which only a drive that changes with the RF can cut.

## Safe input power

Above these input powers some terminal pair of M1 or M2 exceeds 1.98 V
(`make safe-power STOP_ABOVE=1`, extracted core, present design, 0.5 dB
steps, doc/studies.rst). These ratings come from pce runs whose RF envelope
rises over 100 cycles and whose gates are held at their operating points,
which is their settled level. In a turn-on from RF off the gate means start
off their taps and return to them only over the gate time constants (11,700
and 17,200 cycles at ss_cold with a 1.5 V cell, doc/design_failures.rst, Gate
time constant), and the tt and ff_hot ratings with a 1.2 V cell then fail.

| Cell | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|
| 1.2 V | 3 dBm | 0.5 dBm | 3.5 dBm | 0.5 dBm |
| 1.5 V | -6 dBm | -7 dBm | -6 dBm | -7 dBm |

The main operating point, 0 dBm into a 1.2 V cell, now lies inside the
rating at every corner (1.946 V at ss_cold). M2's gate to vbat or M1's gate
to vss sets every rating. At a 1.5 V cell the
rating ends 12 dB below the 5 dBm top of the input range, which is the
stress row that stays out of reach.

## Set-up

The project needs ngspice, xschem, Magic, KLayout, Netgen, Python 3 with
NumPy and matplotlib (from PyPI), the SKY130 kit under `$PDK_ROOT` (sky130A)
and `signoff`, the project's sign-off tool. `.ci/run` installs the packages
that are missing. Set `PDK_ROOT` to the folder that holds sky130A (here
/opt/pdk). Every target that reads the kit checks it first and stops with the
folder it looked in, and the bench decks name the kit through `$PDK_ROOT` for
runs by hand. Two commands do the rest:

```
make            # netlists, draws the core and runs the whole harvester, core extracted, at tt, 0 dBm, 1.2 V
make test       # the unit tests, then signoff run on every configuration in signoff/
```

`make` prints the efficiency, S11 and cell current of the main job. `make
test` ends with the open items of `signoff/pending` and the measured stress
row, which signoff leaves open. The last line of `signoff
run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: rectifier_core, lmatch, coil symbol |
| spice/ | board coil model, top level `harvester` and the diode-tied reference `harvester_diode` |
| bench/ | ngspice benches (pce, diode, idle, reference) and the shared measurement include |
| model/ | behavioural model, its command bench and its block decks (model/decks) |
| tests/ | netlist check, measurement tests (tests/cases), study run reader test, model and plot tests, planted faults (tests/faults) |
| signoff/ | configuration, locked limits, open items |
| layout/ | Magic Tcl script of the drawn core, layout picture script |
| study/ | configuration and scripts of the studies outside CI, the patches of the stress attempts (study/stress), the study-only shunt of the limiter set point (study/limiter) and the route decks (study/routes) |
| doc/ | datasheet, model, design review, design notes, design failures, layout note, studies, sweep tables and plots, stress attempt records (doc/stress), route records (doc/routes) |

## Pins

| Pin | Of | Direction | Min (V) | Max (V) | Function |
|---|---|---|---|---|---|
| port | harvester | input | -0.81 | 0.82 | 50 ohm side of L1 |
| vbat | harvester, core | inout | 1.20 | 1.50 | cell positive terminal, rectifier output, deep n-well |
| vbias | harvester, core | input | 1.20 | 1.50 | top of the gate divider, tied to vbat in use |
| vss | harvester, core | ground | 0 | 0 | cell negative terminal, substrate, the reference for every level here |
| rf | core, pad | input | -1.24 | 1.16 | RF after the match, coupled to mid by CR |
| grf | core, pad | input | -1.94 | 2.06 | gate drive from L2, coupled to the gates by CBP and CBN |
| gate_p | core | inout | -0.92 | 2.36 | M1 gate |
| gate_n | core | inout | -0.95 | 2.59 | M2 gate |
| mid | core | inout | -0.70 | 1.92 | rectifier middle node and both bodies |

Min and Max are the extremes over whole pce runs, RF turn-on and the gate
hold included, at 0 and 5 dBm, with a 1.2 and a 1.5 V cell, at tt, ss_cold
and ff_hot (twelve runs of `make pins`, extracted core, present design),
rounded outward. `make pins` runs bench/pins.sp, the pce bench with each
net's extremes printed, through study/harvester.toml. The cell sets vbat and
vbias. Every other extreme is reached at 5 dBm, at ss_cold or ff_hot. Inputs
below 0 dBm were not run for this table. At 5 dBm the gate pairs pass the
1.98 V rating of the 1.8 V devices, which is the stress row that stays unmet
(doc/design_failures.rst, Device stress at 5 dBm).

rf and grf swing below vss, so in the tag chip they need analog pads without
a diode to vss. The top level loads each with 0.2 pF, the pad load that L1
and L2 are tuned to. A larger pad capacitance detunes the match quickly, so
another pad needs L1 and L2 retuned.

## Other commands

These run outside CI. Their results are recorded in doc/ with the commands
that made them.

| Command | What it does | Record |
|---|---|---|
| `make layout` | draws the core and writes build/rectifier_core.gds | doc/layout.rst |
| `make layout-png` | redraws doc/layout.png | doc/layout.rst |
| `make safe-power` | stress against input power, every corner and cell (`SCHEMATIC=1` for the schematic) | doc/studies.rst |
| `make crossings` | the shortest benches at the crossings of the ranges | doc/studies.rst |
| `make reference-typical`, `make reference-slow` | long runs without the gate hold, schematic | doc/studies.rst |
| `make reference-slow-m8dbm-extracted` | the ss_cold, -8 dBm long run on the extracted core | doc/studies.rst |
| `make match-sweep` | L1 against PCE, S11 and -8 dBm charge, extracted | doc/design_failures.rst |
| `make pins` | pin extremes and amplitudes, extracted | Pins above |
| `make gate-current` | mean gate current of the devices at two time steps | doc/design_failures.rst |
| `make reference` | the first long run by hand at tt (kit models at tt only) | doc/design_failures.rst |
| `make sweep` | PCE, S11, net current and stress against input power from -20 dBm, 1 dB steps up to the sensitivity, every corner and cell, with the model, the RF-off bench and the drain under weak RF | doc/sweep.csv, doc/model_sweep.csv, doc/stress_pairs.csv, doc/idle.csv, doc/weak_rf.csv, doc/studies.rst |
| `make datasheet` | redraws the datasheet plots and writes its current and drain tables from the sweep tables | doc/datasheet.rst |
| `make loss-split` | energy balance of every element at three points, with the model's split beside it | doc/studies.rst, doc/model.rst |
| `make weak-rf-estimate` | gate swings at ff_hot under weak RF and the stack leakage estimate from them | doc/design_failures.rst |
| `make limiter-setpoint` | a linear shunt at rf swept to the stress set point and to the charge threshold, study only | doc/studies.rst |
| `make routes` | the routes to the 5 dBm row at a 1.5 V cell (limiter, compression, MOS capacitors, thick-oxide devices), each as far as its first deciding figure | doc/studies.rst, doc/routes/ |
| `make compact-fit` | fits an EKV law to M1's block simulation of the sweep | doc/design_failures.rst |
| `make stress-attempts` | the stress attempts, each on a patched copy of the project, extracted (`ATTEMPTS=NAME` for some) | doc/stress/ |
| `make drive-steps` | the design steps of the gate drive revision, schematic core with the drawn core's wiring | doc/drive_steps.csv, doc/design_failures.rst |
| `make drive-margins` | the margin steps of the revised drive, the same way | doc/drive_margins.csv, doc/design_failures.rst |
| `make netlist` | netlists the schematics into build/ | |
