#!/usr/bin/env python3
"""Design steps of the gate drive revision"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# Corners of the locked table: process, poly and MIM, temperature
CORNERS = {
    "tt": ("tt", "typical", 27),
    "ss_cold": ("ss", "high", 0),
    "ff_hot": ("ff", "low", 70),
}

# Points: corner, bench, input power, cell
POINTS = [
    ("tt", "pce", 0, 1.2),
    ("ss_cold", "pce", 0, 1.2),
    ("ff_hot", "pce", 0, 1.2),
    ("ss_cold", "pce", -8, 1.2),
    ("ff_hot", "idle", None, 1.5),
]

# Steps, each a change of the committed core, coils and taps
# Taps are (tapn, tapp) as fractions of vbias, on a divider of the given length.
BEFORE = dict(m1=(360, 0.35, 36), m2=(60, 0.25, 6), cbp=22, cbn=22, taps=(0.5077, 0.4923), divider=13000,
              l1="31n", l2="29n", wells=(301.2, 73.8, 63.9, 35.1, 122.2, 46.5))
STEPS = [
    ("before", {}),
    ("taps 6 % apart", dict(taps=(0.53, 0.47))),
    ("taps 10 % apart, M2 90 um", dict(taps=(0.55, 0.45), m2=(90, 0.25, 9), cbn=16)),
    ("M1 520/0.5 um, L2 21 nH, taps 9 % apart", dict(m1=(520, 0.5, 52), m2=(90, 0.25, 9), cbp=30, taps=(0.5443, 0.4557),
                                                 divider=15800, l1="31.5n", l2="21n")),
    ("M1 400/0.4 um, L2 24 nH, taps 6 % apart", dict(m1=(400, 0.4, 40), m2=(90, 0.25, 9), cbp=26, cbn=20,
                                                 taps=(0.53, 0.47), divider=15800, l1="30n", l2="24n")),
    ("revised", dict(m1=(450, 0.45, 45), m2=(90, 0.25, 9), cbp=28, cbn=18, taps=(0.5443, 0.4557), divider=15800,
                     l1="29.5n", l2="23n")),
]

# Margin steps of the revised core, each a change of the revised sizes
REVISED = dict(BEFORE, **STEPS[-1][1], wells=(426.3, 94.3, 83.9, 38.3, 146.9, 49.7))
MARGINS = [
    ("revised", {}),
    ("L1 30.5 nH", dict(l1="30.5n")),
    ("M1 L 0.5 um", dict(m1=(450, 0.5, 45))),
    ("M1 L 0.5 um, L1 30.5 nH", dict(m1=(450, 0.5, 45), l1="30.5n")),
    ("divider 20 mm", dict(divider=20000)),
    ("M1 L 0.5 um, divider 20 mm, L1 30.5 nH", dict(m1=(450, 0.5, 45), divider=20000, l1="30.5n")),
    ("divider 20 mm, L1 31.5 nH", dict(divider=20000, l1="31.5n")),
    ("divider 20 mm, L1 32.5 nH", dict(divider=20000, l1="32.5n")),
    ("divider 20 mm, L1 31.5 nH, M2 108/0.3 um", dict(divider=20000, l1="31.5n", m2=(108, 0.3, 9))),
    ("divider 20 mm, L1 31.5 nH, M2 90/0.3 um", dict(divider=20000, l1="31.5n", m2=(90, 0.3, 9))),
    ("divider 20 mm, L1 31 nH, M1 L 0.475 um", dict(divider=20000, l1="31n", m1=(450, 0.475, 45))),
    ("divider 20 mm, L1 31.5 nH, L2 24 nH", dict(divider=20000, l1="31.5n", l2="24n")),
    ("divider 20 mm, L1 31.5 nH, taps 8.5 % apart", dict(divider=20000, l1="31.5n", taps=(0.5425, 0.4575))),
    ("L1 31 nH", dict(l1="31n")),
    ("M1 L 0.475 um, L1 30 nH", dict(m1=(450, 0.475, 45), l1="30n")),
    ("M1 L 0.475 um, L1 30.5 nH", dict(m1=(450, 0.475, 45), l1="30.5n")),
    ("M1 L 0.475 um, L1 30.5 nH, divider 20 mm", dict(m1=(450, 0.475, 45), l1="30.5n", divider=20000)),
    ("M1 L 0.475 um, L1 30.5 nH, taps 9.3 % apart", dict(m1=(450, 0.475, 45), l1="30.5n", taps=(0.5465, 0.4535))),
    ("M1 500/0.5 um, L1 30.5 nH, taps 9.5 % apart, divider 20 mm",
     dict(m1=(500, 0.5, 50), l1="30.5n", taps=(0.5475, 0.4525), divider=20000)),
]
SETS = {"revision": (BEFORE, STEPS), "margins": (REVISED, MARGINS)}


def kit_header(corner):
    """Return the model lines of a corner, as signoff expands them."""
    process, passives, temp = CORNERS[corner]
    base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not base.is_dir():
        raise SystemExit(f"drive steps: no sky130A kit at {base}")
    fet_res_cap = {"typical": "nom"}.get(passives, passives)
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{fet_res_cap}.spice",
             f"continuous/parameters_cap_{fet_res_cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{passives}__cap_{passives}.spice", f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    lines = [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    lines += [f".include {base / name}" for name in files]
    lines += [".option seed=1", f".temp {temp}"]
    return "\n".join(lines) + "\n"


def wiring(extracted):
    """Sum the extracted capacitors between named nets, which the schematic lacks."""
    value = re.compile(r"^([\d.eE+-]+)([afpn]?)")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1}
    pairs = {}
    for line in Path(extracted).read_text().splitlines():
        fields = line.split()
        if not line[:1] in "Cc" or len(fields) < 4:
            continue
        first, second = fields[1], fields[2]
        if first.startswith(("net_", "feed")) or second.startswith(("net_", "feed")) or first == second:
            continue
        found = value.match(fields[3])
        if not found:
            raise SystemExit(f"drive steps: unreadable capacitor in {extracted}: {line}")
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0) + float(found.group(1)) * scale[found.group(2)]
    if not pairs:
        raise SystemExit(f"drive steps: no wiring capacitance in {extracted}")
    return pairs


def core(step, pairs):
    """Return the core's schematic netlist with the step's sizes and the wiring capacitors."""
    text = (ROOT / "build/rectifier_core.spice").read_text()
    tapn, tapp = step["taps"]
    lengths = {"XRA": round((1 - tapn) * step["divider"]), "XRB": round((tapn - tapp) * step["divider"]),
               "XRC": round(tapp * step["divider"])}
    for name, (width, length, fingers) in (("XM1", step["m1"]), ("XM2", step["m2"])):
        text = re.sub(rf"^({name} .*?)L=\S+ W=\S+ nf=\S+", rf"\g<1>L={length} W={width} nf={fingers}", text, flags=re.M)
    for name in ("cbp", "cbn"):
        side = step[name]
        text = re.sub(rf"^(X{name.upper()} .*?)W=\S+ L=\S+", rf"\g<1>W={side} L={side}", text, flags=re.M)
    for name, length in lengths.items():
        text = re.sub(rf"^({name} .*?)L=\S+", rf"\g<1>L={length}", text, flags=re.M)
    extra = "".join(f"cwire_{index} {first} {second} {farads:.4g}\n"
                    for index, ((first, second), farads) in enumerate(sorted(pairs.items())))
    return text.replace("\n.ends", "\n" + extra + ".ends", 1)


def top(step):
    """Return the coil, match and top level with the step's coils and well areas."""
    coil = (ROOT / "spice/coil.spice").read_text()
    match = re.sub(r"(XL1 port rf coil l=)\S+", rf"\g<1>{step['l1']}", (ROOT / "build/lmatch.spice").read_text())
    harvester = re.sub(r"(xl2 rf grf coil l=)\S+", rf"\g<1>{step['l2']}", (ROOT / "spice/harvester.spice").read_text())
    wells = iter(step["wells"])
    harvester = re.sub(r"area=\S+ pj=\S+", lambda _: f"area={next(wells)} pj={next(wells)}", harvester)
    return coil + match + harvester


def deck(step, pairs, corner, bench, dbm, cell):
    text = kit_header(corner) + f".param vdd={cell}\n.param pin_dbm={dbm or 0}\n"
    text += core(step, pairs) + top(step)
    fixture = "xdut port_dut vbat_dut bias_dut 0 harvester\nvcell_dut vbat_dut 0 {vdd}\nvbias_dut vbat_dut bias_dut 0\n"
    if bench == "idle":
        text += ".control\nset duts = ( dut )\nset cycles = 200\n.endc\n"
        text += (ROOT / "bench/measure.inc").read_text() + fixture + "xrf_dut port_dut rf_source on=0\n"
    else:
        text += ".control\nset duts = ( dut )\nset gates = ( dut.gate_n dut.gate_p )\nset cycles = 1000\n.endc\n"
        text += (ROOT / "bench/measure.inc").read_text() + fixture
        text += "xrf_dut port_dut rf_source dbm={pin_dbm}\nxhold_n xdut.gate_n gate_hold\nxhold_p xdut.gate_p gate_hold\n"
    return text + ".end\n"


def simulate(task):
    index, name, step, pairs, (corner, bench, dbm, cell), out = task
    folder = out / f"step{index}_{corner}_{bench}_{dbm}_{cell}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* Drive step\n" + deck(step, pairs, corner, bench, dbm, cell))
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    if result.returncode or not figures:
        print(f"drive steps: {name} at {corner} {bench} {dbm} dBm failed, see {folder}/run.log", file=sys.stderr)
    return index, (corner, bench, dbm, cell), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="extracted netlist of the drawn core, for its wiring capacitance")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/drive_steps")
    parser.add_argument("--set", choices=sorted(SETS), default="revision")
    parser.add_argument("--table", default=None)
    arguments = parser.parse_args()
    base, steps = SETS[arguments.set]
    table = arguments.table or ("doc/drive_steps.csv" if arguments.set == "revision" else f"doc/drive_{arguments.set}.csv")

    # Build every step's run
    pairs = wiring(arguments.extracted)
    out = ROOT / arguments.out / arguments.set
    tasks = []
    for index, (name, change) in enumerate(steps):
        step = dict(base, **change)
        if base is BEFORE and index and "m1" in change and change["m1"][1] != BEFORE["m1"][1]:
            step["wells"] = (426.3, 94.3, 83.9, 38.3, 146.9, 49.7)
        tasks += [(index, name, step, pairs, point, out) for point in POINTS]

    # Run them, one ngspice thread each
    print(f"drive steps: {len(tasks)} runs, {arguments.jobs} at once", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = {}
        for index, point, figures in pool.map(simulate, tasks):
            results[(index, point)] = figures
            print(f"drive steps: {steps[index][0]}, {point[0]} {point[1]} done", flush=True)

    # Write the table
    def value(index, point, key):
        return results[(index, point)].get(key, math.nan)

    rows = []
    for index, (name, _) in enumerate(steps):
        row = [name]
        row += [value(index, point, "stress_v") for point in POINTS[:3]]
        row += [value(index, point, "pce_pct") for point in POINTS[:3]]
        row += [value(index, POINTS[0], "s11_db"), value(index, POINTS[3], "icell_ua"), value(index, POINTS[4], "drain_na")]
        rows.append(row)
    header = ["step", "stress tt (V)", "stress ss_cold (V)", "stress ff_hot (V)", "PCE tt (%)", "PCE ss_cold (%)",
              "PCE ff_hot (%)", "S11 tt (dB)", "charge ss_cold -8 dBm (uA)", "drain ff_hot 1.5 V (nA)"]
    with open(ROOT / table, "w", newline="") as file:
        file.write(f"# Generated by study/drive_steps.py from {arguments.extracted}: schematic core with the drawn "
                   "core's wiring capacitance, 0 dBm into 1.2 V unless named\n")
        writer = csv.writer(file)
        writer.writerow(header)
        for row in rows:
            digits = [3, 3, 3, 1, 1, 1, 1, 2, 0]
            writer.writerow([row[0]] + [f"{cell:.{places}f}" for cell, places in zip(row[1:], digits)])
    for row in rows:
        print("drive steps: " + ", ".join([row[0]] + [f"{cell:.3g}" for cell in row[1:]]))
    missing = [name for index, (name, _) in enumerate(steps) for point in POINTS if not results[(index, point)]]
    if missing:
        raise SystemExit(f"drive steps: runs without figures: {', '.join(sorted(set(missing)))}")


if __name__ == "__main__":
    main()
