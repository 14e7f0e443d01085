#!/usr/bin/env python3
"""Input power sweep tables"""

import argparse
import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.bench import SWEEP_DBM, LOSSES, power_label

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "study/harvester.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
CELLS = (1.2, 1.5)
TRANSISTOR_FIGURES = ("pce_pct", "s11_db", "icell_ua", "stress_v")
PAIRS = ("m1_gate_vss_v", "m1_gate_mid_v", "m1_mid_vss_v", "m2_gate_vbat_v", "m2_gate_mid_v", "m2_mid_vbat_v")
MODEL_COLUMNS = ("pce_model_pct", "s11_model_db", "reflection_pts", "l1_pts", "gate_path_pts",
                 "conduction_pts", "reverse_pts", "other_pts")
WEAK_COLUMNS = ("corner", "vdd", "sensitivity_dbm", "worst_drain_na", "worst_at_dbm", "idle_drain_na",
                "points_below", "run")
STEP_FIRST = -9.0
STEP_LAST = 5.0
STEP_LIST = "steps.txt"


class SweepError(Exception):
    pass


def read_figures(path):
    """Every 'name = number' line of a run log; nan stays nan."""
    figures = {}
    with open(path) as log:
        for line in log:
            found = re.match(r"(\w+) = (\S+)\s*$", line)
            if found:
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise SweepError("%s has a garbled figure line: %s" % (path, line.strip()))
    return figures


def number(value):
    return "nan" if math.isnan(value) else "%.4g" % value


def parse_powers(text):
    try:
        powers = sorted({float(item) for item in text.split(",") if item.strip()})
    except ValueError:
        raise SweepError("the power list '%s' is not a list of numbers" % text)
    if not powers:
        raise SweepError("the power list is empty")
    return powers


def run_name(corner, power, vdd):
    return "%s_pin_dbm_%.1f_vdd_%.1f" % (corner, power, vdd)


def step_folder(steps, power):
    return os.path.join(steps, "pin_dbm_%s" % power_label(power))


def read_steps(steps):
    """The 1 dB step powers that the steps command ran, from its list."""
    if not steps:
        return []
    path = os.path.join(steps, STEP_LIST)
    if not os.path.exists(path):
        raise SweepError("%s is missing, so the 1 dB steps are unknown" % path)
    with open(path) as listing:
        return parse_powers(listing.read().replace("\n", ","))


def run_log(transistors, steps, grid, power, run):
    """The run log of one point, from the grid run or from its 1 dB step."""
    if any(math.isclose(power, other) for other in grid):
        return os.path.join(transistors, "spec", "pce", run, "run.log")
    return os.path.join(step_folder(steps, power), "spec", "pce", run, "run.log")


def charges(value):
    return math.isfinite(value) and value > 0


def sensitivity(points):
    """Lowest input power from which every swept point charges the cell.

    points holds (pin_dbm, icell_ua) pairs. A point without a figure counts
    as not charging. Returns None when the highest point does not charge.
    """
    found = None
    for power, current in sorted(points, reverse=True):
        if not charges(current):
            break
        found = power
    return found


def weak_drain(points, edge):
    """Most negative net cell current below the sensitivity, and its power.

    Returns (icell_ua, pin_dbm), or None when no point below the edge has a
    figure. With no sensitivity (edge None) every point counts.
    """
    below = [(current, power) for power, current in points
             if (edge is None or power < edge) and math.isfinite(current)]
    if not below:
        return None
    return min(below)


def transistor_rows(transistors, steps, grid, step_powers, misses, pairs):
    rows = []
    powers = sorted(set(grid) | set(step_powers))
    for corner in CORNERS:
        for vdd in CELLS:
            for power in powers:
                run = run_name(corner, power, vdd)
                log = run_log(transistors, steps, grid, power, run)
                figures = read_figures(log) if os.path.exists(log) else {}
                values = [figures.get(name, math.nan) for name in TRANSISTOR_FIGURES]
                if not os.path.exists(log):
                    misses.append("%s: no run log" % run)
                elif any(math.isnan(value) for value in values):
                    misses.append("%s: %s" % (run, "not settled" if "not settled" in open(log).read()
                                              else "a figure is missing"))
                rows.append([corner, "%.1f" % vdd, "%g" % power] + [number(v) for v in values] + [run])
                pairs.append([corner, "%.1f" % vdd, "%g" % power]
                             + [number(figures.get(name, math.nan)) for name in PAIRS] + [run])
    return rows


def cell_runs(folder, bench, log_name):
    """Each corner and cell's run of a bench without a power sweep."""
    for corner in CORNERS:
        for vdd in CELLS:
            run = "%s_vdd_%.1f" % (corner, vdd)
            log = os.path.join(folder, "spec", bench, run, log_name)
            yield corner, vdd, run, (read_figures(log) if os.path.exists(log) else {})


def model_rows(folder, misses):
    rows = []
    for corner, vdd, run, figures in cell_runs(folder, "model_curve", "command.log"):
        if not figures:
            misses.append("model %s: no figures" % run)
        for power in SWEEP_DBM:
            suffix = "_" + power_label(power)
            values = [figures.get("pce_model%s_pct" % suffix, math.nan),
                      figures.get("s11_model%s_db" % suffix, math.nan)]
            losses = {name: figures.get("loss_%s%s_pts" % (name, suffix), math.nan) for name in LOSSES}
            values += [losses[name] for name in ("reflection", "l1", "gate_path", "conduction", "reverse")]
            # Other is the bias and the harmonics that leave through the port
            values.append(losses["bias"] + losses["harmonics"])
            rows.append([corner, "%.1f" % vdd, "%g" % power] + [number(v) for v in values])
    return rows


def idle_rows(folder, misses):
    rows = []
    for corner, vdd, run, figures in cell_runs(folder, "idle", "run.log"):
        values = [figures.get(name, math.nan) for name in ("drain_na", "bias_na")]
        if any(math.isnan(value) for value in values):
            misses.append("idle %s: %s" % (run, "no figures" if not figures else "a figure is missing"))
        rows.append([corner, "%.1f" % vdd] + [number(v) for v in values] + [run])
    return rows


def weak_rows(sweep_rows, idle, misses):
    """Sensitivity and the worst drain below it, per corner and cell."""
    rows = []
    for corner in CORNERS:
        for vdd in CELLS:
            cell = "%.1f" % vdd
            mine = [row for row in sweep_rows if row[0] == corner and row[1] == cell]
            points = [(float(row[2]), float(row[5])) for row in mine]
            edge = sensitivity(points)
            worst = weak_drain(points, edge)
            below = [row for row in mine if edge is None or float(row[2]) < edge]
            if edge is None:
                misses.append("weak RF %s %s V: the cell charges at no swept power" % (corner, cell))
            if worst is None:
                misses.append("weak RF %s %s V: no figure below the sensitivity" % (corner, cell))
            idle_drain = idle.get((corner, cell), math.nan)
            worst_run = "none" if worst is None else run_name(corner, worst[1], vdd)
            rows.append([corner, cell, "none" if edge is None else "%g" % edge,
                         "nan" if worst is None else number(-1000 * worst[0]),
                         "none" if worst is None else "%g" % worst[1],
                         number(idle_drain), "%d" % len(below), worst_run])
    return rows


def write(path, columns, rows, source, misses):
    with open(path, "w") as table:
        table.write("# Generated by study/sweep.py (make sweep) from %s. Do not edit.\n" % source)
        for miss in misses:
            table.write("# failed: %s\n" % miss)
        table.write(",".join(columns) + "\n")
        for row in rows:
            table.write(",".join(row) + "\n")
    print("sweep: wrote %s, %d rows, %d failed" % (path, len(rows), len(misses)))


def tables(arguments):
    grid = parse_powers(arguments.powers)
    step_powers = read_steps(arguments.steps)

    # Collect the transistor runs
    misses = []
    pairs = []
    rows = transistor_rows(arguments.transistors, arguments.steps, grid, step_powers, misses, pairs)
    write(os.path.join(arguments.out, "sweep.csv"),
          ("corner", "vdd", "pin_dbm") + TRANSISTOR_FIGURES + ("run",), rows,
          "signoff sim study/harvester.toml pce, extracted core", misses)
    write(os.path.join(arguments.out, "stress_pairs.csv"), ("corner", "vdd", "pin_dbm") + PAIRS + ("run",), pairs,
          "signoff sim study/harvester.toml pce, extracted core, largest voltage per pair over the whole run", misses)

    # Collect the model curves
    model_misses = []
    model = model_rows(arguments.model, model_misses)
    write(os.path.join(arguments.out, "model_sweep.csv"), ("corner", "vdd", "pin_dbm") + MODEL_COLUMNS, model,
          "signoff sim study/harvester.toml model_curve, block simulations on the extracted core", model_misses)

    # Collect the RF-off runs and the drain under weak RF
    if arguments.idle:
        idle_misses = []
        idle = idle_rows(arguments.idle, idle_misses)
        write(os.path.join(arguments.out, "idle.csv"), ("corner", "vdd", "drain_na", "bias_na", "run"), idle,
              "signoff sim study/harvester.toml idle, extracted core", idle_misses)
        drains = {(row[0], row[1]): float(row[2]) for row in idle}
        weak_misses = list(idle_misses)
        weak = weak_rows(rows, drains, weak_misses)
        write(os.path.join(arguments.out, "weak_rf.csv"), WEAK_COLUMNS, weak,
              "doc/sweep.csv and doc/idle.csv, extracted core, worst net cell current below the sensitivity "
              "as a drain in nA", weak_misses + misses)
    return 0


def simulate_step(power, folder, jobs):
    """Run every corner and cell at one input power in one signoff sim."""
    command = ["signoff", "sim", CONFIG, "pce", "--corner", ",".join(CORNERS), "--at", "pin_dbm=%g" % power,
               "--at", "vdd=" + ",".join("%g" % vdd for vdd in CELLS), "--samples", "0", "-j", str(jobs),
               "--out", folder]
    start = time.monotonic()
    with open(folder + ".log", "w") as log:
        # signoff exits non-zero here because the stress row stands open, so the figures decide
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return time.monotonic() - start


def steps(arguments):
    grid = parse_powers(arguments.powers)
    os.makedirs(arguments.out, exist_ok=True)
    listing = os.path.join(arguments.out, STEP_LIST)
    ran = []
    with open(listing, "w"):
        pass

    # Step up 1 dB at a time until every corner and cell charges
    power = STEP_FIRST
    while power <= STEP_LAST:
        if not any(math.isclose(power, other) for other in grid):
            folder = step_folder(arguments.out, power)
            print("sweep: running %g dBm at every corner and cell" % power, flush=True)
            seconds = simulate_step(power, folder, arguments.jobs)
            ran.append(power)
            with open(listing, "w") as file:
                file.write("".join("%g\n" % step for step in ran))
            print("sweep: %g dBm done in %.0f s" % (power, seconds), flush=True)
        short = []
        for corner in CORNERS:
            for vdd in CELLS:
                run = run_name(corner, power, vdd)
                log = run_log(arguments.transistors, arguments.out, grid, power, run)
                current = read_figures(log).get("icell_ua", math.nan) if os.path.exists(log) else math.nan
                if not charges(current):
                    short.append("%s %.1f V" % (corner, vdd))
        if not short:
            print("sweep: every corner and cell charges at %g dBm" % power, flush=True)
            return 0
        print("sweep: at %g dBm no charge at %s" % (power, ", ".join(short)), flush=True)
        power += 1
    print("sweep: some corner or cell charges at no step up to %g dBm" % STEP_LAST, file=sys.stderr)
    return 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    step_parser = commands.add_parser("steps", help="run 1 dB steps from -9 dBm until every corner and cell charges")
    step_parser.add_argument("transistors", help="signoff sim output folder of the pce sweep on the grid")
    step_parser.add_argument("--powers", required=True, help="grid powers of that sweep, comma separated")
    step_parser.add_argument("--out", required=True, help="folder for the step runs")
    step_parser.add_argument("--jobs", type=int, default=2, help="single-core runs at once")

    table_parser = commands.add_parser("tables", help="write the sweep tables")
    table_parser.add_argument("transistors", help="signoff sim output folder of the pce sweep on the grid")
    table_parser.add_argument("model", help="signoff sim output folder of the model_curve runs")
    table_parser.add_argument("--powers", required=True, help="grid powers of the pce sweep, comma separated")
    table_parser.add_argument("--steps", help="folder of the 1 dB step runs")
    table_parser.add_argument("--idle", help="signoff sim output folder of the RF-off runs")
    table_parser.add_argument("--out", default="doc", help="folder for the tables")
    arguments = parser.parse_args()

    try:
        if arguments.command == "steps":
            return steps(arguments)
        return tables(arguments)
    except SweepError as error:
        print("sweep: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
