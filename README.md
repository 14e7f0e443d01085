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
because they are board parts and a trim site. The figures below are the ones
that the last `signoff run signoff/harvester.toml` printed in
build/signoff/harvester/spec/table.md, all extracted, with L1 of 31 nH. The
user guide with the curves against input power is doc/datasheet.rst.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| PCE, 0 dBm, 1.2 V | 40% or more | 57.4% | 55.8% | 55.5% | met |
| PCE, 0 dBm, 1.2 V, 8 mismatch samples | 40% or more | 57.3 to 57.4% | | | met |
| PCE over the diode-tied rectifier | 10 points or more | 48.9 points | | | met |
| Net charge, -8 dBm, 1.2 V | above 0 | 17.9 uA | 12.6 uA | 22.6 uA | met |
| Net charge, 0 and 5 dBm, 1.2 and 1.5 V | above 0 | 419 uA or more | 412 uA or more | 398 uA or more | met |
| S11, 0 dBm, 1.2 V | -8 dB or less at tt, -6 dB at every corner | -12.9 dB | -13.7 dB | -10.8 dB | met |
| S11, 0 dBm, 1.5 V | -6 dB or less | -15.7 dB | -16.9 dB | -12.2 dB | met |
| Largest voltage across a device, 5 dBm, 1.5 V | 1.98 V or less | 2.59 V | 2.64 V | 2.58 V | out of reach, pending |
| Cell drain, RF off, 1.5 V | 500 nA or less at ff_hot | | | 318 nA | met |
| Bias current, 1.5 V | 200 nA or less at tt | 115 nA | | | met |
| Model PCE against the transistors, -10 to 5 dBm, 1.2 V, largest error | 5 points or less | 0.98 points | 1.28 points | | met |
| PCE, 0 dBm, 1.2 V, drawn core alone (signoff/rectifier_core.toml) | 40% or more | 57.4% | 55.8% | 55.5% | met, DRC and LVS clean |

The stretch figure (50% at tt) reads 57.4%. The device stress row is out of
reach with 1.8 V rectifier devices in this doubler (doc/design_failures.rst,
Device stress at 5 dBm), so the IP carries a rating instead. The model row
compares the behavioural model (model/, doc/model.rst), whose device and
network parameters come from block simulations at the same corner, with the
pce transient at seven input powers. The open items, with their reasons, are
in `signoff/pending`.

## Safe input power

Above these input powers some terminal pair of M1 or M2 exceeds 1.98 V
(`make safe-power`, extracted core, 0.5 dB steps, doc/studies.rst):

| Cell | tt | ss_cold | ff_hot | Worst |
|---|---|---|---|---|
| 1.2 V | -1 dBm | -3.5 dBm | 0 dBm | -3.5 dBm |
| 1.5 V | -8 dBm | -8.5 dBm | -7.5 dBm | -8.5 dBm |

M2's gate to vbat sets every rating. Note that the main operating point,
0 dBm into a 1.2 V cell, lies above the rating at tt and ss_cold: the
largest pair there reads 2.01 V at tt and 2.08 V at ss_cold.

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
| study/ | configuration and scripts of the studies outside CI, the patches of the stress attempts (study/stress) and the study-only shunt of the limiter set point (study/limiter) |
| doc/ | datasheet, model, design review, design notes, design failures, layout note, studies, sweep tables and plots, stress attempt records (doc/stress) |

## Pins

| Pin | Of | Direction | Min (V) | Max (V) | Function |
|---|---|---|---|---|---|
| port | harvester | input | -0.80 | 0.81 | 50 ohm side of L1 |
| vbat | harvester, core | inout | 1.20 | 1.50 | cell positive terminal, rectifier output, deep n-well |
| vbias | harvester, core | input | 1.20 | 1.50 | top of the gate divider, tied to vbat in use |
| vss | harvester, core | ground | 0 | 0 | cell negative terminal, substrate, the reference for every level here |
| rf | core, pad | input | -1.28 | 1.29 | RF after the match, coupled to mid by CR |
| grf | core, pad | input | -2.01 | 2.15 | gate drive from L2, coupled to the gates by CBP and CBN |
| gate_p | core | inout | -0.91 | 2.46 | M1 gate |
| gate_n | core | inout | -1.14 | 2.75 | M2 gate |
| mid | core | inout | -0.70 | 2.08 | rectifier middle node and both bodies |

Min and Max are the extremes over whole pce runs, RF turn-on and the gate
hold included, at 0 and 5 dBm, with a 1.2 and a 1.5 V cell, at tt, ss_cold
and ff_hot (twelve runs of `make pins`, extracted core, L1 of 31 nH), rounded
outward. `make pins` runs bench/pins.sp, the pce bench with each net's
extremes printed, through study/harvester.toml. The cell sets vbat and vbias.
Every other extreme is reached at 5 dBm, most of them at ss_cold or ff_hot
with a 1.5 V cell. Inputs below 0 dBm were not run for this table. At those
levels the gate pairs pass the 1.98 V rating of the 1.8 V devices, which is
the stress row that stays unmet (doc/design_failures.rst, Device stress at
5 dBm).

rf and grf swing below vss, so in the tag chip they need analog pads without
a diode to vss. The top level loads each with 0.2 pF of estimated pad
capacitance.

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
| `make limiter-setpoint` | a linear shunt at rf swept to the stress set point, study only | doc/studies.rst |
| `make compact-fit` | fits an EKV law to M1's block simulation of the sweep | doc/design_failures.rst |
| `make stress-attempts` | the stress attempts, each on a patched copy of the project, extracted (`ATTEMPTS=NAME` for some) | doc/stress/ |
| `make netlist` | netlists the schematics into build/ | |
