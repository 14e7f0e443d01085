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

First cut, schematic only (xschem netlists of the leaf cells under the kit's
models, no layout yet). Figures at tt come from `make` and from `signoff sim
signoff/harvester.toml BENCH --corner CORNER`; the table is the one that the
last `signoff run signoff/harvester.toml` printed, in
build/signoff/harvester/spec/table.md.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| PCE, 0 dBm, 1.2 V | 40% or more (extracted) | 52.3% | 50.7% | 51.1% | met on the schematic; extraction pending |
| PCE over the diode-tied rectifier, tt | 10 points or more | 35.4 points | | | met |
| Net charge, -8 dBm, 1.2 V | above 0 | 32.8 uA | 27.1 uA | 32.9 uA | met |
| S11, 0 dBm, 1.2 V | -8 dB or less at tt, -6 dB at every corner | -9.6 dB | -10.1 dB | -8.3 dB | met on the schematic |
| Largest voltage across a device, 5 dBm | 1.98 V or less | 2.46 V | 2.52 V | 2.43 V | missed, pending |
| Cell drain, RF off, 1.5 V | 500 nA or less at ff_hot | | | 315 nA | met |
| Bias current, 1.5 V | 200 nA or less at tt | 116 nA | | | met |

The model row and every row on the extracted core are not built yet. The
open items, with their reasons, are in `signoff/pending`.

## Set-up

The project needs ngspice, xschem, Python 3, the SKY130 kit under `$PDK_ROOT`
(sky130A) and `signoff`, the project's sign-off tool. Two commands do the rest:

```
make            # netlists the schematics and runs the whole harvester at tt, 0 dBm, 1.2 V
make test       # the unit tests, then signoff run on every configuration in signoff/
```

`make` prints the efficiency, S11 and cell current of the main job. `make
test` ends with the open items of `signoff/pending`. The last line of `signoff
run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: rectifier_core, lmatch, coil symbol |
| spice/ | board coil model, top level `harvester` and the diode-tied reference `harvester_diode` |
| bench/ | ngspice benches (pce, diode, idle, reference) and the shared measurement include |
| tests/ | netlist check, measurement tests (tests/cases), planted fault (tests/faults) |
| signoff/ | configuration, locked limits, open items |
| doc/ | design review, design notes, design failures |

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

- `make reference` runs the harvester at tt, 0 dBm, 1.2 V without the gate
  hold for 50,000 cycles, about five gate time constants, on one core. It is
  outside CI; its result is in doc/design_failures.rst.
- `make netlist` netlists the schematics into build/.
