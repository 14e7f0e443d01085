#!/usr/bin/env python3
# Route C run points
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import runs

CONFIG = "study/routes/c/harvester.toml"
OUT = Path("build/routes/c")
FIGURES = ["icell_ua", "pce_pct", "s11_db", "stress_v", "m2_gate_vbat_v", "m1_gate_vss_v",
           "m2_gate_mid_v", "m1_gate_mid_v", "mid_below_vss_v", "mid_above_vbat_v"]


def parse(text):
    """Split NAME:corner=C,key=value,... into a task for runs.simulate."""
    name, _, rest = text.partition(":")
    corner = "ss_cold"
    at = {"pin_dbm": [-8.0], "vdd": [1.2]}
    for item in filter(None, rest.split(",")):
        key, _, value = item.partition("=")
        if key == "corner":
            corner = value
        else:
            at[key] = [float(value)]
    return (name, "pce", corner, at, OUT / name, False, CONFIG)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("points", nargs="+", help="NAME:corner=C,key=value,...")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    # Run the points
    tasks = [parse(text) for text in arguments.points]
    results = runs.simulate_all(arguments.jobs, tasks)

    # Append each run's figures to the table
    table = OUT / "points.csv"
    new = not table.exists()
    with open(table, "a", newline="") as file:
        writer = csv.writer(file)
        if new:
            writer.writerow(["name", "corner", "point", "seconds"] + FIGURES + ["command"])
        for name, _, corner, at, _, _, _ in tasks:
            result = results[name]
            figures = result["runs"][0]["figures"] if result["runs"] else {}
            point = " ".join(f"{key}={values[0]:g}" for key, values in at.items())
            cells = [figures.get(figure) for figure in FIGURES]
            writer.writerow([name, corner, point, f"{result['seconds']:.0f}"]
                            + ["nan" if value is None else f"{value:.4g}" for value in cells]
                            + [result["command"]])
            print(name, corner, point, *(f"{figure}={value}" for figure, value in zip(FIGURES, cells)), flush=True)


if __name__ == "__main__":
    main()
