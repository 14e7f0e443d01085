#!/usr/bin/env python3
"""Safe input power sweep"""

import argparse
import sys
from pathlib import Path

from runs import ROOT, shown, simulate_all, table, view

CORNERS = ["tt", "ss_cold", "ff_hot"]
CELLS = [1.2, 1.5]
GRID = [-4 + 0.5 * step for step in range(19)]
LIMIT = 1.98


def rating(sweep):
    """Return the safe power, its stress and the next step's stress.

    The safe power is the grid point below the first one whose stress exceeds
    the limit or has no figure, so a point past an unsafe one never counts.
    """
    safe = None
    for power in GRID:
        stress = sweep.get(power)
        if stress is None or stress > LIMIT:
            return safe, sweep.get(safe), power, stress
        safe = power
    return safe, sweep.get(safe), None, None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="concurrent single-core runs")
    parser.add_argument("--schematic", action="store_true", help="simulate the core's schematic even where it has a layout")
    parser.add_argument("--out", default="build/study_safe_power")
    args = parser.parse_args()
    out = Path(args.out)

    # Sweep each corner and cell voltage
    tasks = []
    for corner in CORNERS:
        for cell in CELLS:
            name = f"{corner}_{cell:g}v"
            tasks.append((name, "pce", corner, {"pin_dbm": GRID, "vdd": [cell]}, out / name, args.schematic))
    print(f"safe power: {len(tasks)} sweeps of {len(GRID)} points, {args.jobs} at a time", flush=True)
    results = simulate_all(args.jobs, tasks)

    # Collect the stress of every point
    sweeps = {}
    for corner in CORNERS:
        for cell in CELLS:
            result = results[f"{corner}_{cell:g}v"]
            sweeps[corner, cell] = {run["point"]["pin_dbm"]: run["figures"].get("stress_v") for run in result["runs"]}

    # Rate each corner and cell voltage
    lines = []
    for corner in CORNERS:
        for cell in CELLS:
            safe, stress, above, above_stress = rating(sweeps[corner, cell])
            lines.append([
                corner, f"{cell:g}",
                "below -4" if safe is None else f"{safe:g}",
                shown(stress, 3),
                "none" if above is None else f"{above:g}",
                shown(above_stress, 3),
            ])
    rated = table(["Corner", "Cell (V)", "Safe power (dBm)", "Stress there (V)", "Next step (dBm)", "Stress there (V)"], lines)

    # Show every point
    header = ["Input (dBm)"] + [f"{corner} {cell:g} V" for corner in CORNERS for cell in CELLS]
    lines = [[f"{power:g}"] + [shown(sweeps[corner, cell].get(power), 3) for corner in CORNERS for cell in CELLS] for power in GRID]
    full = table(header, lines)

    # Write the tables and the commands
    seconds = sum(result["seconds"] for result in results.values())
    record = [f"View: {view(results)}", f"Core time: {seconds / 60:.0f} min over {len(tasks)} sweeps", ""]
    record += ["Commands:", ""] + [f"  {results[task[0]]['command']}" for task in tasks] + ["", rated, full]
    out.mkdir(parents=True, exist_ok=True)
    (ROOT / out / "safe_power.rst").write_text("\n".join(record))
    print("\n".join(record))
    print(f"safe power: tables in {out / 'safe_power.rst'}")

    failed = [name for name, result in results.items() if not result["runs"]]
    if failed:
        print(f"safe power: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
