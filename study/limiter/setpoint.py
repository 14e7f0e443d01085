#!/usr/bin/env python3
"""Limiter set point from a swept linear shunt at rf"""

import argparse
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from runs import log_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "study/limiter/harvester.toml"
TARGET_V = 1.93
TOLERANCE_V = 0.01
START_OHMS = (100.0, 200.0, 400.0, 800.0)
LEAST_OHMS = 10.0
MOST_OHMS = 10000.0
REFINEMENTS = 2
FIGURES = ("stress_v", "s11_db", "icell_ua", "pce_pct", "rf_half_v")
POINTS = ((5.0, 1.5), (0.0, 1.5), (5.0, 1.2))
CORNERS = ("ss_cold", "ff_hot")
EXPECTED_RF_V = {1.2: 0.9, 1.5: 0.8}


class SetPointError(Exception):
    pass


def bracket(samples, target=TARGET_V):
    """The two shunt values whose stress lies either side of the target, nearest first.

    samples maps ohms to stress in volts; a sample without a figure is left
    out. Stress rises with the shunt value. Returns (low, high) or None.
    """
    usable = sorted((ohms, stress) for ohms, stress in samples.items() if math.isfinite(stress))
    for (low, below), (high, above) in zip(usable, usable[1:]):
        if below <= target <= above:
            return low, high
    return None


def interpolate(low, high, samples, target=TARGET_V):
    """Shunt value at the target stress, linear in log(ohms)."""
    below, above = samples[low], samples[high]
    if above == below:
        return math.sqrt(low * high)
    share = (target - below) / (above - below)
    return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))


def next_probe(samples, target=TARGET_V):
    """A shunt value to run when no pair brackets the target, or None at the range's end."""
    usable = {ohms: stress for ohms, stress in samples.items() if math.isfinite(stress)}
    if not usable:
        return None
    if all(stress > target for stress in usable.values()):
        probe = min(usable) / 2
        return probe if probe >= LEAST_OHMS else None
    probe = max(usable) * 2
    return probe if probe <= MOST_OHMS else None


def simulate(corner, power, vdd, ohms, out):
    """One shunt run on one core; the figures, not signoff's exit code, decide."""
    folder = out / f"r{ohms:.1f}"
    command = ["signoff", "sim", CONFIG, "shunt", "--corner", corner, "--at", f"pin_dbm={power:g}",
               "--at", f"vdd={vdd:g}", "--at", f"rshunt={ohms:.1f}", "--samples", "0", "-j", "1",
               "--out", str(folder)]
    start = time.monotonic()
    with open(f"{folder}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    logs = sorted(folder.glob("spec/shunt/*/run.log"))
    figures = log_figures(logs[0], SetPointError) if len(logs) == 1 else {}
    shown = command[:-1] + [str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)]
    return {name: figures.get(name, math.nan) for name in FIGURES}, " ".join(shown), seconds


def search(corner, power, vdd, out):
    """Sweep the shunt, interpolate to the target stress and confirm there."""
    title = f"{corner}, {power:g} dBm, {vdd:g} V"
    out = out / f"{corner}_{'m' if power < 0 else 'p'}{abs(power):g}dbm_{vdd:g}v".replace(".", "p")
    out.mkdir(parents=True, exist_ok=True)
    runs = {}
    record = {"title": title, "corner": corner, "power": power, "vdd": vdd, "runs": runs, "seconds": 0.0,
              "chosen": None, "error": "", "command": ""}

    def run(ohms):
        figures, command, seconds = simulate(corner, power, vdd, ohms, out)
        runs[ohms] = figures
        record["seconds"] += seconds
        print(f"limiter: {title}, {ohms:.1f} ohm: stress {figures['stress_v']:.3f} V, "
              f"S11 {figures['s11_db']:.2f} dB, cell {figures['icell_ua']:.1f} uA, "
              f"rf {figures['rf_half_v']:.3f} V ({seconds:.0f} s)", flush=True)
        return command

    # Sweep until a pair brackets the target
    for ohms in START_OHMS:
        run(ohms)
    while True:
        stress = {ohms: figures["stress_v"] for ohms, figures in runs.items()}
        pair = bracket(stress)
        if pair:
            break
        probe = next_probe(stress)
        if probe is None or probe in runs:
            record["error"] = "no pair of shunt values brackets the target stress"
            return record
        run(probe)

    # Interpolate, then confirm, refining from the nearest pair
    for _ in range(1 + REFINEMENTS):
        chosen = round(interpolate(*pair, stress), 1)
        if chosen in runs:
            chosen = round(chosen * 1.001, 1)
        record["command"] = run(chosen)
        record["chosen"] = chosen
        stress = {ohms: figures["stress_v"] for ohms, figures in runs.items()}
        if abs(stress[chosen] - TARGET_V) <= TOLERANCE_V:
            return record
        pair = bracket(stress)
        if pair is None:
            break
    record["error"] = f"the confirmation reads {stress[record['chosen']]:.3f} V, not within {TOLERANCE_V:g} V"
    return record


def quoted(cells):
    return ", ".join('"' + str(cell) + '"' for cell in cells)


def table(header, rows):
    lines = [".. csv-table::", f"   :header: {quoted(header)}", ""]
    return "\n".join(lines + [f"   {quoted(row)}" for row in rows]) + "\n"


def shown(value, digits):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}f}"


def report(records):
    """The set points and every swept run, in RST."""
    rows = []
    for record in records:
        if record["chosen"] is None:
            rows.append([record["title"], "none", "", "", "", "", "", "", record["error"]])
            continue
        figures = record["runs"][record["chosen"]]
        rows.append([record["title"], f"{record['chosen']:.1f}", shown(figures["stress_v"], 3),
                     shown(figures["s11_db"], 2), shown(figures["icell_ua"], 1), shown(figures["pce_pct"], 1),
                     shown(figures["rf_half_v"], 3), f"{EXPECTED_RF_V[record['vdd']]:.1f}", record["error"] or "met"])
    text = [table(["Point", "Shunt (ohm)", "Stress (V)", "S11 (dB)", "Net charge (uA)", "PCE (%)",
                   "rf amplitude (V)", "Expected rf (V)", "Set point"], rows)]
    sweep = []
    for record in records:
        for ohms, figures in sorted(record["runs"].items()):
            sweep.append([record["title"], f"{ohms:.1f}"] + [shown(figures[name], 3 if name.endswith("_v") else 2)
                                                              for name in FIGURES])
    text.append(table(["Point", "Shunt (ohm)", "Stress (V)", "S11 (dB)", "Net charge (uA)", "PCE (%)",
                       "rf amplitude (V)"], sweep))
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/limiter", help="folder for the runs and the record")
    parser.add_argument("--jobs", type=int, default=2, help="searches run at once, one core each")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # Search each point and corner side by side
    tasks = [(corner, power, vdd) for power, vdd in POINTS for corner in CORNERS]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        records = list(pool.map(lambda task: search(*task, out), tasks))
    runs = sum(len(record["runs"]) for record in records)
    core = sum(record["seconds"] for record in records)
    print(f"limiter: {runs} runs, {core / 60:.0f} min of core time, {(time.monotonic() - start) / 60:.0f} min of wall time")

    # Write the record
    text = report(records)
    (out / "setpoint.rst").write_text(text)
    print(text)
    for record in records:
        print(f"{record['title']}: {record['command']}")
    failed = [record for record in records if record["error"]]
    for record in failed:
        print(f"limiter: {record['title']}: {record['error']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
