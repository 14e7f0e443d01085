#!/usr/bin/env python3
"""Route 0 points: an rf limiter alone on the pins of the extracted core"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from runs import AT_KEYS, ROOT, RunError, bench_notes, read_runs, shown, simulate_all, table  # noqa: E402

CONFIG = "study/routes/zero/harvester.toml"
CORNERS = ("ss_cold", "ff_hot")

# Points of the route study, as (name, label, power, cell, extra parameters)
POINTS = (
    ("5dbm_1v5", "5 dBm, 1.5 V", 5, 1.5, {}),
    ("0dbm_1v5", "0 dBm, 1.5 V", 0, 1.5, {}),
    ("5dbm_1v2", "5 dBm, 1.2 V", 5, 1.2, {}),
    ("0dbm_1v2", "0 dBm, 1.2 V", 0, 1.2, {}),
    ("m8dbm_1v2", "-8 dBm, 1.2 V", -8, 1.2, {}),
    ("step_2to5dbm_1v5", "step 2 to 5 dBm, 1.5 V", 5, 1.5, {"step_db": 3}),
    ("step_m3to0dbm_1v5", "step -3 to 0 dBm, 1.5 V", 0, 1.5, {"step_db": 3}),
)
FIGURES = (("stress_v", 3), ("icell_ua", 2), ("pce_pct", 1), ("s11_db", 2), ("rf_half_v", 3),
           ("peak_end_v", 3), ("shunt_ms", 2))
# Figures that trace.inc also prints for an unsettled run
WINDOW_FIGURES = ("icell_ua", "pce_pct", "stress_v")
HEADER = ("Point", "Stress over run (V)", "Net charge (uA)", "PCE (%)", "S11 (dB)", "rf amplitude (V)",
          "Sensed pair at end (V)", "Shunt (mS)", "Notes")


def tasks(bench, out, settings):
    """Return one simulate task a corner and point."""
    found = []
    for corner in CORNERS:
        for name, _, power, cell, extra in POINTS:
            at = {"pin_dbm": [power], "vdd": [cell]}
            at.update({key: [value] for key, value in settings.items()})
            at.update({key: [value] for key, value in extra.items()})
            found.append((f"{corner}_{name}", bench, corner, at, Path(out) / f"{corner}_{name}", False, CONFIG))
    return found


def label(name):
    """Return a table label, such as 'ss_cold, 5 dBm, 1.5 V', for a task name."""
    for corner in CORNERS:
        for point, text, *_ in POINTS:
            if name == f"{corner}_{point}":
                return f"{corner}, {text}"
    return name


def report(work):
    """Read the runs of the tasks from their folders, as simulate would return them."""
    results = {}
    for name, bench, _, at, out, _, config in work:
        folder = ROOT / out
        found = {"runs": [], "notes": {}, "error": ""}
        try:
            found["runs"] = read_runs(folder, bench, config, tuple(AT_KEYS) + tuple(at))
            found["notes"] = bench_notes(folder)
        except RunError as error:
            found["error"] = str(error)
        results[name] = found
    return results


def lines(results):
    """Return one table line a run, in the order of the tasks."""
    found = []
    for name, result in results.items():
        if not result["runs"]:
            found.append([label(name)] + ["none"] * (len(HEADER) - 2) + [result["error"][:120]])
            continue
        figures = dict(result["runs"][0]["figures"])
        for key in WINDOW_FIGURES:
            if figures.get(key) is None and figures.get("window_" + key) is not None:
                figures[key] = figures["window_" + key]
        cells = [shown(figures.get(key), digits) for key, digits in FIGURES]
        notes = "; ".join(" ".join(said) for said in result["notes"].values())
        found.append([label(name)] + cells + [notes or "settled"])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default="ideal")
    parser.add_argument("--out", default="build/routes/zero/ideal")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="a deck parameter for every run, such as vset=1.88")
    parser.add_argument("--report", action="store_true", help="read the runs already made, run nothing")
    arguments = parser.parse_args()
    settings = {}
    for item in arguments.set:
        key, _, value = item.partition("=")
        settings[key] = float(value)
    work = tasks(arguments.bench, arguments.out, settings)
    if arguments.report:
        print(f"route 0, bench {arguments.bench}: reading {len(work)} runs", flush=True)
        results = report(work)
    else:
        print(f"route 0, bench {arguments.bench}: {len(work)} runs on {arguments.jobs} jobs", flush=True)
        results = simulate_all(arguments.jobs, work)
    ordered = {task[0]: results[task[0]] for task in work}
    text = table(HEADER, lines(ordered))
    target = ROOT / arguments.out / "table.rst"
    target.write_text(text)
    print(text)
    print(f"wrote {target}")
    return 0 if all(result["runs"] for result in ordered.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
