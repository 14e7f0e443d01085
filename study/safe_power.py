#!/usr/bin/env python3
"""Safe input power sweep"""

import argparse
import re
import sys
from pathlib import Path

import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from runs import ROOT, shown, simulate, simulate_all, table, view

CORNERS = ["tt", "ss_cold", "ff_hot"]
CELLS = [1.2, 1.5]
GRID = [-4 + 0.5 * step for step in range(19)]
EXTENSION = [-10 + 0.5 * step for step in range(12)]
LIMIT = 1.98
PAIRS = {
    "m1_gate_vss_v": "M1 gate-vss",
    "m1_gate_mid_v": "M1 gate-mid",
    "m1_mid_vss_v": "M1 mid-vss",
    "m2_gate_vbat_v": "M2 gate-vbat",
    "m2_gate_mid_v": "M2 gate-mid",
    "m2_mid_vbat_v": "M2 mid-vbat",
}


def rating(sweep, grid):
    """Return the safe power and the first unsafe step.

    The safe power is the grid point below the first one whose stress exceeds
    the limit or has no figure, so a point past an unsafe one never counts.
    """
    safe = None
    for power in grid:
        stress = sweep.get(power, {}).get("stress_v")
        if stress is None or stress > LIMIT:
            return safe, power
        safe = power
    return safe, None


def worst_pair(figures):
    """Name the terminal pair that sets the stress."""
    found = [(figures.get(key), name) for key, name in PAIRS.items() if figures.get(key) is not None]
    return max(found)[1] if found else ""


def stress_at(sweep, power):
    """Return the stress and its pair at one point, as table cells."""
    figures = sweep.get(power, {})
    if figures.get("stress_v") is None:
        return [cell_text(sweep, power) if power in sweep else "none", ""]
    return [shown(figures["stress_v"], 3), worst_pair(figures)]


def collect(result):
    """Return the figures of a sweep by input power, marking the runs that did not settle."""
    sweep = {run["point"]["pin_dbm"]: dict(run["figures"]) for run in result["runs"]}
    for folder, said in result["notes"].items():
        found = re.search(r"pin_dbm_(-?[\d.]+)_", folder)
        if found and float(found.group(1)) in sweep and any("not settled" in line for line in said):
            sweep[float(found.group(1))]["settled"] = False
    return sweep


def cell_text(sweep, power):
    """Return one point's stress for the full table."""
    if power not in sweep:
        return "not run"
    figures = sweep[power]
    if figures.get("stress_v") is None and figures.get("settled") is False:
        return "not settled"
    return shown(figures.get("stress_v"), 3)


def unsafe(result):
    """Tell whether the one point of a run exceeds the limit or has no stress figure."""
    stress = result["runs"][0]["figures"].get("stress_v") if result["runs"] else None
    return stress is None or stress > LIMIT


def upward(name, corner, cell, grid, out, schematic):
    """Run a sweep one point at a time from the bottom, stopping at the first unsafe point."""
    found = {"name": name, "commands": [], "seconds": 0.0, "runs": [], "notes": {}, "view": "unknown", "error": "", "returncode": 0}
    for power in grid:
        result = simulate(f"{name} {power:g} dBm", "pce", corner, {"pin_dbm": [power], "vdd": [cell]}, out / f"{name}_{power:g}dbm", schematic)
        found["commands"].append(result["command"])
        found["seconds"] += result["seconds"]
        found["runs"] += result["runs"]
        found["notes"].update(result["notes"])
        if result["view"] != "unknown":
            found["view"] = result["view"]
        if not result["runs"]:
            found["error"] = result["error"]
            found["returncode"] = result["returncode"]
        print(f"  {name} {power:g} dBm: stress {shown(result['runs'][0]['figures'].get('stress_v') if result['runs'] else None, 3)} V", flush=True)
        if unsafe(result):
            return found, power == grid[0]
    return found, False


def sweep_upward(name, corner, cell, out, schematic):
    """Sweep the grid upward, and the extension below it where the grid starts unsafe."""
    found, first_unsafe = upward(name, corner, cell, GRID, out, schematic)
    if first_unsafe:
        print(f"  {name} is unsafe at {GRID[0]:g} dBm, extending to {EXTENSION[0]:g} dBm", flush=True)
        below, _ = upward(name, corner, cell, EXTENSION, out, schematic)
        for key in ("commands", "runs"):
            found[key] = below[key] + found[key]
        found["seconds"] += below["seconds"]
        found["notes"].update(below["notes"])
        found["error"] = found["error"] or below["error"]
    return found


def main_upward(args, out):
    """Rate every corner and cell voltage from upward sweeps that stop early."""
    start = time.monotonic()
    results = {}
    print(f"safe power: {len(CORNERS) * len(CELLS)} upward sweeps, {args.jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pending = {pool.submit(sweep_upward, f"{corner}_{cell:g}v", corner, cell, out, args.schematic): (corner, cell)
                   for cell in CELLS for corner in CORNERS}
        for done in as_completed(pending):
            result = done.result()
            results[result["name"]] = result
            print(f"safe power: {result['name']} done, {len(result['commands'])} points in {result['seconds']:.0f} s", flush=True)
    print(f"safe power: all sweeps done in {(time.monotonic() - start) / 60:.0f} min of wall time", flush=True)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="concurrent single-core runs")
    parser.add_argument("--schematic", action="store_true", help="simulate the core's schematic even where it has a layout")
    parser.add_argument("--out", default="build/study_safe_power")
    parser.add_argument("--stop-above", action="store_true",
                        help="run each sweep upward one point at a time and stop at its first point above the limit")
    args = parser.parse_args()
    out = Path(args.out)

    # Sweep upward and stop early
    if args.stop_above:
        results = main_upward(args, out)
        sweeps = {(corner, cell): collect(results[f"{corner}_{cell:g}v"]) for corner in CORNERS for cell in CELLS}
        grids = {key: (EXTENSION + GRID if min(sweeps[key], default=GRID[0]) < GRID[0] else GRID) for key in sweeps}
        commands = [command for result in results.values() for command in result["commands"]]
        return report(args, out, results, sweeps, grids, commands, "points, each run on its own and stopped early")

    # Sweep each corner and cell voltage
    tasks = []
    for corner in CORNERS:
        for cell in CELLS:
            name = f"{corner}_{cell:g}v"
            tasks.append((name, "pce", corner, {"pin_dbm": GRID, "vdd": [cell]}, out / name, args.schematic))
    print(f"safe power: {len(tasks)} sweeps of {len(GRID)} points, {args.jobs} at a time", flush=True)
    results = simulate_all(args.jobs, tasks)
    sweeps = {(corner, cell): collect(results[f"{corner}_{cell:g}v"]) for corner in CORNERS for cell in CELLS}

    # Extend the sweeps that are unsafe at the lowest point down to -10 dBm
    grids = {key: GRID for key in sweeps}
    extended = [key for key in sweeps if rating(sweeps[key], GRID)[0] is None]
    more = []
    for corner, cell in extended:
        name = f"{corner}_{cell:g}v_extension"
        more.append((name, "pce", corner, {"pin_dbm": EXTENSION, "vdd": [cell]}, out / name, args.schematic))
    if more:
        print(f"safe power: {len(more)} sweeps are unsafe at {GRID[0]:g} dBm, extending them to {EXTENSION[0]:g} dBm", flush=True)
        results.update(simulate_all(args.jobs, more))
        for corner, cell in extended:
            sweeps[corner, cell].update(collect(results[f"{corner}_{cell:g}v_extension"]))
            grids[corner, cell] = EXTENSION + GRID
    tasks += more
    commands = [results[task[0]]["command"] for task in tasks]
    return report(args, out, results, sweeps, grids, commands, "sweeps")


def report(args, out, results, sweeps, grids, commands, unit):
    """Rate each sweep, print the tables and write them with the commands."""
    # Rate each corner and cell voltage
    lines = []
    for corner in CORNERS:
        for cell in CELLS:
            grid = grids[corner, cell]
            safe, above = rating(sweeps[corner, cell], grid)
            lines.append(
                [corner, f"{cell:g}", f"below {grid[0]:g}" if safe is None else f"{safe:g}"]
                + stress_at(sweeps[corner, cell], safe)
                + ["none" if above is None else f"{above:g}"]
                + stress_at(sweeps[corner, cell], above)
            )
    header = ["Corner", "Cell (V)", "Safe power (dBm)", "Stress there (V)", "Pair", "Next step (dBm)", "Stress there (V)", "Pair"]
    rated = table(header, lines)

    # Show every point
    header = ["Input (dBm)"] + [f"{corner} {cell:g} V" for corner in CORNERS for cell in CELLS]
    powers = sorted({power for sweep in sweeps.values() for power in sweep})
    lines = [[f"{power:g}"] + [cell_text(sweeps[corner, cell], power) for corner in CORNERS for cell in CELLS] for power in powers]
    full = table(header, lines)

    # Write the tables and the commands
    seconds = sum(result["seconds"] for result in results.values())
    record = [f"View: {view(results)}", f"Core time: {seconds / 60:.0f} min over {len(commands)} {unit}", ""]
    record += ["Commands:", ""] + [f"  {command}" for command in commands] + ["", rated, full]
    out.mkdir(parents=True, exist_ok=True)
    (ROOT / out / "safe_power.rst").write_text("\n".join(record))
    print("\n".join(record))
    print(f"safe power: tables in {out / 'safe_power.rst'}")

    failed = [name for name, result in results.items() if not result["runs"] or result["error"]]
    if failed:
        print(f"safe power: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
