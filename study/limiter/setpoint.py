#!/usr/bin/env python3
"""Limiter set point and charge threshold from a swept linear shunt at rf"""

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
LIMIT_V = 1.98
START_OHMS = (100.0, 200.0, 400.0, 800.0)
LEAST_OHMS = 10.0
MOST_OHMS = 10000.0
REFINEMENTS = 2
CHARGE_REFINEMENTS = 5
LEAST_SHARE = 0.4
FIGURES = ("stress_v", "s11_db", "icell_ua", "pce_pct", "rf_half_v")
POINTS = ((5.0, 1.5), (0.0, 1.5), (5.0, 1.2))
CORNERS = ("ss_cold", "ff_hot")
EXPECTED_RF_V = {1.2: 0.9, 1.5: 0.8}


class SetPointError(Exception):
    pass


def samples_of(runs, name):
    """One figure of every run by shunt value; a run without it or with a non-number raises."""
    samples = {}
    for ohms, figures in runs.items():
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            found = "missing" if value is None else f"'{value}', not a number"
            raise SetPointError(f"{ohms:.1f} ohm: {name} is {found}")
        samples[ohms] = float(value)
    return samples


def bracket(samples, target=TARGET_V):
    """The lowest two neighbouring shunt values whose figure lies either side of the target.

    samples maps ohms to the figure; a sample without a figure is left out.
    The figure may rise or fall with the shunt value. Returns (low, high) or None.
    """
    usable = sorted((ohms, value) for ohms, value in samples.items() if math.isfinite(value))
    for (low, first), (high, second) in zip(usable, usable[1:]):
        if min(first, second) <= target <= max(first, second):
            return low, high
    return None


def interpolate(low, high, samples, target=TARGET_V, least_share=0.0):
    """Shunt value at the target, linear in log(ohms), kept least_share of the span from either end."""
    below, above = samples[low], samples[high]
    if above == below:
        return math.sqrt(low * high)
    share = min(max((target - below) / (above - below), least_share), 1 - least_share)
    return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))


def next_probe(samples, target=TARGET_V, rising=True):
    """A shunt value to run when no pair brackets the target, or None at the range's end."""
    usable = {ohms: value for ohms, value in samples.items() if math.isfinite(value)}
    if not usable:
        return None
    above = all(value > target for value in usable.values())
    if above == rising:
        lowest = min(usable)
        return max(lowest / 2, LEAST_OHMS) if lowest > LEAST_OHMS else None
    highest = max(usable)
    return min(highest * 2, MOST_OHMS) if highest < MOST_OHMS else None


def unbracketed(samples, target, words):
    """Say on which side of the target every run lies, in words = (above, below, none)."""
    usable = {ohms: value for ohms, value in samples.items() if math.isfinite(value)}
    if not usable:
        return words[2]
    if all(value > target for value in usable.values()):
        return words[0].format(min(usable))
    return words[1].format(max(usable))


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
    if len(logs) != 1:
        raise SetPointError(f"{folder} holds {len(logs)} run logs, not one (see {folder}.log)")
    figures = log_figures(logs[0], SetPointError)
    shown = command[:-1] + [str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)]
    return {name: figures.get(name, math.nan) for name in FIGURES}, " ".join(shown), seconds


def widen(runs, run, name, target):
    """Extend the sweep by factors of 2 until a pair brackets the target, or None at the range's end."""
    while True:
        samples = samples_of(runs, name)
        pair = bracket(samples, target)
        if pair:
            return pair
        probe = next_probe(samples, target)
        if probe is None or probe in runs:
            return None
        run(probe)


def set_point(record, run):
    """Interpolate to the target stress and confirm there, refining from the nearest pair."""
    runs = record["runs"]
    pair = widen(runs, run, "stress_v", TARGET_V)
    if pair is None:
        record["error"] = "no pair of shunt values brackets the target stress"
        return
    for _ in range(1 + REFINEMENTS):
        stress = samples_of(runs, "stress_v")
        chosen = round(interpolate(*pair, stress), 1)
        if chosen in runs:
            chosen = round(chosen * 1.001, 1)
        record["command"] = run(chosen)
        record["chosen"] = chosen
        stress = samples_of(runs, "stress_v")
        if abs(stress[chosen] - TARGET_V) <= TOLERANCE_V:
            return
        pair = bracket(stress)
        if pair is None:
            break
    record["error"] = f"the confirmation reads {stress[record['chosen']]:.3f} V, not within {TOLERANCE_V:g} V"


def threshold(record, run):
    """Bracket zero net charge and narrow the pair until its stress differs by the tolerance.

    The charge is flat below the threshold and steep above it, so a plain
    interpolation lands beside the draining end. Each run is kept within the
    middle fifth of the pair's log span to avoid that.
    """
    runs = record["runs"]
    pair = widen(runs, run, "icell_ua", 0.0)
    if pair is None:
        record["threshold_note"] = unbracketed(samples_of(runs, "icell_ua"), 0.0, (
            "charges already at {:.1f} ohm, the lowest shunt", "drains up to {:.1f} ohm", "no run printed a charge"))
        return
    for _ in range(CHARGE_REFINEMENTS):
        stress = samples_of(runs, "stress_v")
        if abs(stress[pair[1]] - stress[pair[0]]) <= TOLERANCE_V:
            break
        chosen = round(interpolate(*pair, samples_of(runs, "icell_ua"), 0.0, LEAST_SHARE), 1)
        if chosen in runs:
            break
        run(chosen)
        pair = bracket(samples_of(runs, "icell_ua"), 0.0)

    # Report the lower end that charges
    charge = samples_of(runs, "icell_ua")
    stress = samples_of(runs, "stress_v")
    record["threshold"] = min(ohms for ohms in pair if charge[ohms] >= 0)
    gap = abs(stress[pair[1]] - stress[pair[0]])
    record["threshold_gap"] = gap
    record["threshold_note"] = "met" if gap <= TOLERANCE_V else f"pair {shown(gap * 1000, 0)} mV apart"


def search(corner, power, vdd, out):
    """Find the set point, then the charge threshold from the same runs."""
    title = f"{corner}, {power:g} dBm, {vdd:g} V"
    out = out / f"{corner}_{'m' if power < 0 else 'p'}{abs(power):g}dbm_{vdd:g}v".replace(".", "p")
    out.mkdir(parents=True, exist_ok=True)
    runs = {}
    record = {"title": title, "corner": corner, "power": power, "vdd": vdd, "runs": runs, "seconds": 0.0,
              "chosen": None, "error": "", "command": "", "threshold": None, "threshold_gap": math.nan,
              "threshold_note": ""}

    def run(ohms):
        figures, command, seconds = simulate(corner, power, vdd, ohms, out)
        runs[ohms] = figures
        record["seconds"] += seconds
        print(f"limiter: {title}, {ohms:.1f} ohm: stress {figures['stress_v']:.3f} V, "
              f"S11 {figures['s11_db']:.2f} dB, cell {figures['icell_ua']:.1f} uA, "
              f"rf {figures['rf_half_v']:.3f} V ({seconds:.0f} s)", flush=True)
        return command

    # Sweep the start values, then search both targets
    try:
        for ohms in START_OHMS:
            run(ohms)
        set_point(record, run)
        threshold(record, run)
    except SetPointError as error:
        record["error"] = str(error)
        record["threshold_note"] = record["threshold_note"] or "not searched"
    return record


def quoted(cells):
    return ", ".join('"' + str(cell) + '"' for cell in cells)


def table(header, rows):
    lines = [".. csv-table::", f"   :header: {quoted(header)}", ""]
    return "\n".join(lines + [f"   {quoted(row)}" for row in rows]) + "\n"


def shown(value, digits):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}f}"


def report(records):
    """The set points, the charge thresholds and every swept run, in RST."""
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

    # Charge threshold beside the set point
    rows = []
    for record in records:
        row = [record["title"], "none", ""]
        if record["chosen"] is not None:
            row = [record["title"], f"{record['chosen']:.1f}",
                   shown(record["runs"][record["chosen"]]["icell_ua"], 1)]
        if record["threshold"] is None:
            row += ["none", "", "", "", "", record["threshold_note"]]
        else:
            figures = record["runs"][record["threshold"]]
            row += [f"{record['threshold']:.1f}", shown(figures["stress_v"], 3), shown(figures["s11_db"], 2),
                    shown(figures["icell_ua"], 1), shown(LIMIT_V - figures["stress_v"], 3), record["threshold_note"]]
        rows.append(row)
    text.append(table(["Point", "Shunt at 1.93 V (ohm)", "Net charge there (uA)", "Shunt at zero charge (ohm)",
                       "Stress there (V)", "S11 there (dB)", "Net charge there (uA)",
                       f"Window to {LIMIT_V:g} V (V)", "Threshold"], rows))

    # Every run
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
        print(f"{record['title']}: charge threshold {record['threshold']}, {record['threshold_note']}")
    failed = [record for record in records if record["error"]]
    for record in failed:
        print(f"limiter: {record['title']}: {record['error']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
