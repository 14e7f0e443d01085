#!/usr/bin/env python3
"""Short benches at the crossings"""

import argparse
import sys
from pathlib import Path

from runs import ROOT, limits, shown, simulate_all, table, view

# Crossing name, corner, temperature in place of the corner's, cell in place of the bench's
CROSSINGS = [
    ("ss at 70 C", "ss_cold", 70, None),
    ("ff at 0 C", "ff_hot", 0, None),
    ("ff at 1.2 V", "ff_hot", None, 1.2),
    ("sf at 27 C", "sf", None, None),
    ("fs at 27 C", "fs", None, None),
    ("tt, high passives", "tt_passives_high", None, None),
    ("tt, low passives", "tt_passives_low", None, None),
    ("ss at 0 C, low passives", "ss_cold_passives_low", None, None),
    ("ff at 70 C, high passives", "ff_hot_passives_high", None, None),
]

# Bench name, bench, input power, cell, rows that hold at that point
POINTS = [
    ("pce 0 dBm", "pce", 0, 1.2, ["pce_0dbm", "charge", "s11_0dbm"]),
    ("pce 5 dBm", "pce", 5, 1.5, ["charge", "stress_5dbm"]),
    ("pce -8 dBm", "pce", -8, 1.2, ["charge_m8dbm"]),
    ("idle", "idle", None, 1.5, ["drain_rf_off", "bias_current"]),
]

FIGURES = [("pce_pct", 2), ("icell_ua", 2), ("s11_db", 2), ("stress_v", 3), ("drain_na", 1), ("bias_na", 1)]
PRINTED = {"pce": {"pce_pct", "icell_ua", "s11_db", "stress_v", "bias_na"}, "idle": {"drain_na", "bias_na"}}


def label(crossing, point):
    """Return the task name of one bench at one crossing."""
    return f"{crossing[1]}_{crossing[2]}_{crossing[3]}_{point[0]}".replace(" ", "_").replace("None", "x")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="concurrent single-core runs")
    parser.add_argument("--schematic", action="store_true", help="simulate the core's schematic even where it has a layout")
    parser.add_argument("--out", default="build/study_crossings")
    args = parser.parse_args()
    out = Path(args.out)

    # Run every bench at every crossing
    tasks = []
    for crossing in CROSSINGS:
        name, corner, temp, cell = crossing
        for point in POINTS:
            at = {"vdd": [cell or point[3]]}
            if point[2] is not None:
                at["pin_dbm"] = [point[2]]
            if temp is not None:
                at["temp"] = [temp]
            tasks.append((label(crossing, point), point[1], corner, at, out / label(crossing, point), args.schematic))
    print(f"crossings: {len(tasks)} runs, {args.jobs} at a time", flush=True)
    results = simulate_all(args.jobs, tasks)

    # Tabulate the figures and the verdicts of the rows that hold there
    bounds = limits()
    lines = []
    misses = []
    for crossing in CROSSINGS:
        for point in POINTS:
            result = results[label(crossing, point)]
            figures = result["runs"][0]["figures"] if result["runs"] else {}
            said = "; ".join(line for lines_said in result["notes"].values() for line in lines_said)
            held = [f"{row} {bounds[row]}" for row in point[4]]
            first_miss = len(misses)
            for row in point[4]:
                verdict = result["rows"].get(row)
                if verdict is None:
                    misses.append((crossing[0], point[0], row, "not judged", said or "no figure in values.csv"))
                elif not verdict["status"].startswith("met"):
                    figure = verdict["text"] if verdict["status"] != "not measured" else f"no figure; the bench said: {said}"
                    misses.append((crossing[0], point[0], row, verdict["status"], figure))
            cell = crossing[3] or point[3]
            bench = f"{point[0]}, {cell:g} V" if point[1] == "pce" else f"idle, {cell:g} V"
            values = [(shown(figures.get(key), digits).replace("none", "no figure") if key in PRINTED[point[1]] else "") for key, digits in FIGURES]
            lines.append([crossing[0], bench] + values + [", ".join(held), ", ".join(f"{miss[2]} ({miss[3]})" for miss in misses[first_miss:])])
    header = ["Crossing", "Bench", "PCE (%)", "Cell current (uA)", "S11 (dB)", "Stress (V)", "Drain (nA)", "Bias (nA)", "Rows and limits", "Missed"]
    figures = table(header, lines)
    missed_rows = table(["Crossing", "Bench", "Row", "Verdict", "Figure"], [list(miss) for miss in misses]) if misses else "No row missed.\n"

    # Write the tables and the commands
    seconds = sum(result["seconds"] for result in results.values())
    record = [f"View: {view(results)}", f"Core time: {seconds / 60:.0f} min over {len(tasks)} runs", ""]
    record += ["Commands:", ""] + [f"  {results[task[0]]['command']}" for task in tasks] + ["", figures, missed_rows]
    out.mkdir(parents=True, exist_ok=True)
    (ROOT / out / "crossings.rst").write_text("\n".join(record))
    print("\n".join(record))
    print(f"crossings: {len(misses)} rows missed, tables in {out / 'crossings.rst'}")

    failed = [name for name, result in results.items() if not result["runs"]]
    if failed:
        print(f"crossings: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
