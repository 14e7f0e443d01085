#!/usr/bin/env python3
"""Stress attempts on patched copies of the harvester"""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from runs import CONFIG, ROOT, RunError, read_runs, view_of

PATCHES = ROOT / "study" / "stress"
DESIGN_FILES = ["xschem/rectifier_core.sch", "layout/rectifier_core.tcl", "xschem/lmatch.sch",
                "spice/harvester.spice", "spice/coil.spice"]

# Points: label, corner, input power, cell, figure read there
POINTS = [
    ("stress", "ss_cold", 5, 1.5, "stress_v"),
    ("pce", "tt", 0, 1.2, "pce_pct"),
    ("charge_tt", "tt", -8, 1.2, "icell_ua"),
    ("charge_ss_cold", "ss_cold", -8, 1.2, "icell_ua"),
]
PAIRS = ["m1_gate_vss_v", "m1_gate_mid_v", "m1_mid_vss_v", "m2_gate_vbat_v", "m2_gate_mid_v", "m2_mid_vbat_v"]
DRIFT_LIMIT = 0.5

# Free-gate runs: a short run for the gate time constant, then five of them
ESTIMATE_CYCLES = 2000
LEAST_CYCLES = 1000
MOST_CYCLES = 100000
SETTLING = "settling at cycle "
SETTLED_MV = 1.0


class Attempt:
    def __init__(self, name, patches, bench="pce", group=None):
        self.name = name
        self.patches = patches
        self.bench = bench
        self.points = [point[0] for point in POINTS]
        self.group = group or name


WIDER = ["wider_devices.patch"]
CLAMPS = ["gate_clamps.patch"]
ATTEMPTS = [
    Attempt("unpatched", []),
    Attempt("less_gate_gain", ["less_gate_gain.patch"]),
    Attempt("wider_devices", WIDER),
    Attempt("wider_devices_l1_21p6n_l2_11p9n", WIDER + ["wider_devices_l1_21p6n_l2_11p9n.patch"], group="wider_devices"),
    Attempt("wider_devices_l1_21p6n_l2_14p3n", WIDER + ["wider_devices_l1_21p6n_l2_14p3n.patch"], group="wider_devices"),
    Attempt("wider_devices_l1_25p6n_l2_11p9n", WIDER + ["wider_devices_l1_25p6n_l2_11p9n.patch"], group="wider_devices"),
    Attempt("wider_devices_l1_25p6n_l2_14p3n", WIDER + ["wider_devices_l1_25p6n_l2_14p3n.patch"], group="wider_devices"),
    Attempt("gate_clamps", CLAMPS, bench="reference"),
    Attempt("gate_clamps_at_limit", CLAMPS + ["gate_clamps_at_limit.patch"], bench="reference", group="gate_clamps"),
]


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def design():
    """Name the commit whose design files the copies carry."""
    head = git("rev-parse", "--short", "HEAD")
    last = git("log", "-1", "--format=%h", "--", *DESIGN_FILES)
    changed = git("status", "--porcelain", "--", *DESIGN_FILES)
    if changed:
        raise SystemExit(f"stress attempts: the design files differ from commit {head}:\n{changed}")
    return head, last


def prepare(attempt, out):
    """Copy the tracked files, apply the attempt's patches, netlist and draw the core."""
    folder = out / attempt.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Copy the tracked files still in the working tree
    for name in git("ls-files", "-z").split("\0"):
        if name and (ROOT / name).exists():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)

    # Apply the patches in order
    for patch in attempt.patches:
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                                 "-i", str(PATCHES / patch)], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise SystemExit(f"stress attempts: {patch} does not apply to {attempt.name}:\n{result.stdout}{result.stderr}")

    # Netlist and draw the patched copy
    result = subprocess.run(["make", "-s", "netlist", "layout"], cwd=folder, capture_output=True, text=True)
    (folder / "build").mkdir(exist_ok=True)
    (folder / "build" / "make.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"stress attempts: make netlist layout failed in {folder}:\n{result.stdout}{result.stderr}")
    print(f"prepared {attempt.name}: {', '.join(attempt.patches) or 'no patch'}", flush=True)
    return folder


def simulate(attempt, folder, label, cycles):
    """Run one signoff sim of the attempt's bench at one point and return its figures."""
    _, corner, power, cell, _ = next(point for point in POINTS if point[0] == label)
    out = Path("build") / "runs" / (label if cycles is None else f"{label}_{cycles}")
    command = ["signoff", "sim", CONFIG, attempt.bench, "--corner", corner, "--at", f"pin_dbm={power:g}",
               "--at", f"vdd={cell:g}"]
    if cycles is not None:
        command += ["--at", f"cycles={cycles}"]
    command += ["--samples", "0", "-j", "1", "--out", str(out)]
    shutil.rmtree(folder / out, ignore_errors=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / out).mkdir(parents=True, exist_ok=True)
    (folder / out / "signoff.log").write_text(result.stdout + result.stderr)
    found = {"attempt": attempt.name, "label": label, "corner": corner, "power": power, "cell": cell,
             "cycles": cycles, "seconds": seconds, "command": " ".join(command), "folder": folder / out,
             "view": view_of(folder / out), "figures": {}, "trace": [], "error": ""}
    try:
        runs = read_runs(folder / out, attempt.bench)
        if len(runs) != 1:
            raise RunError(f"{len(runs)} run folders, not one")
        found["figures"] = runs[0]["figures"]
        found["trace"] = settling(runs[0]["folder"] / "run.log")
    except RunError as error:
        found["error"] = f"{error}; signoff exited {result.returncode}: {(result.stdout + result.stderr).strip()[-1500:]}"
    return found


def settling(log):
    """Return the settling trace of a free-gate run as (cycle, gate_n mV, gate_p mV)."""
    trace = []
    for line in log.read_text(errors="replace").splitlines():
        if not line.startswith(SETTLING):
            continue
        cycle, _, rest = line[len(SETTLING):].partition(":")
        words = rest.replace(",", " ").split()
        try:
            trace.append((float(cycle), float(words[words.index("gate_n") + 1]), float(words[words.index("gate_p") + 1])))
        except (ValueError, IndexError):
            raise RunError(f"{log}: garbled settling line '{line}'") from None
    return trace


def fit(points, column):
    """Fit offset = a + b exp(-cycle / tau) by least squares over a grid of tau and return tau."""
    best = None
    first = points[0][0]
    for step in range(400):
        tau = 10 * 10 ** (step / 100)
        rows = [(math.exp(-(row[0] - first) / tau), row[column]) for row in points]
        count = len(rows)
        sum_e = sum(row[0] for row in rows)
        sum_ee = sum(row[0] ** 2 for row in rows)
        sum_y = sum(row[1] for row in rows)
        sum_ey = sum(row[0] * row[1] for row in rows)
        determinant = count * sum_ee - sum_e ** 2
        if abs(determinant) < 1e-12:
            continue
        a = (sum_ee * sum_y - sum_e * sum_ey) / determinant
        b = (count * sum_ey - sum_e * sum_y) / determinant
        residual = sum((row[1] - a - b * row[0]) ** 2 for row in rows)
        if best is None or residual < best[0]:
            best = (residual, tau)
    return None if best is None else best[1]


def time_constant(trace):
    """Return the longer of the two gates' settling time constants, in cycles.

    A gate that still moves by SETTLED_MV or more over the later half of the
    run is fitted there, where its slowest decay is left. Otherwise it is
    fitted from the end of the ramp. Returns None where the fit finds no
    decay shorter than the points it used.
    """
    after = [row for row in trace if row[0] >= 200]
    if len(after) < 6:
        raise RunError(f"{len(after)} settling points after the ramp, too few to fit")
    late = [row for row in after if row[0] >= trace[-1][0] / 2]
    found = []
    for column in (1, 2):
        values = [row[column] for row in late]
        points = late if max(values) - min(values) >= SETTLED_MV else after
        tau = fit(points, column)
        if tau is None or tau > points[-1][0] - points[0][0]:
            return None
        found.append(tau)
    return max(found)


def cycles_for(tau):
    """Return a cycle count of five time constants past the ramp, rounded up to 500."""
    cycles = max(LEAST_CYCLES, math.ceil((5 * tau + 300) / 500) * 500)
    if cycles > MOST_CYCLES:
        raise SystemExit(f"stress attempts: a time constant of {tau:.0f} cycles needs more than {MOST_CYCLES} cycles")
    return cycles


def run_all(jobs, tasks):
    """Run (attempt, folder, label, cycles) tasks, at most jobs at once, and report each as it ends."""
    results = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = [pool.submit(simulate, *task) for task in tasks]
        for count, done in enumerate(as_completed(pending), 1):
            result = done.result()
            results.append(result)
            cycles = "" if result["cycles"] is None else f", {result['cycles']} cycles"
            state = "failed" if result["error"] else "done"
            print(f"[{count}/{len(tasks)}] {result['attempt']} {result['label']}{cycles} {state} in {result['seconds']:.0f} s",
                  flush=True)
            if result["error"]:
                print(f"    {result['error']}", file=sys.stderr, flush=True)
    return results


def figure(result, attempt):
    """Return the point's figure, its drift and the pair that sets the stress."""
    wanted = next(point[4] for point in POINTS if point[0] == result["label"])
    prefix = "free_gate_" if attempt.bench == "reference" else ""
    figures = result["figures"]
    value = figures.get(prefix + wanted)
    drift = figures.get(prefix + "drift_pct") if prefix else figures.get("drift_pct")
    pairs = [(figures.get(prefix + pair), pair) for pair in PAIRS if figures.get(prefix + pair) is not None]
    worst = max(pairs)[1] if pairs else ""
    return value, drift, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("attempts", nargs="*", help="attempt names, default all")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    parser.add_argument("--out", default="build/stress")
    args = parser.parse_args()
    out = ROOT / args.out
    started = time.monotonic()

    chosen = [attempt for attempt in ATTEMPTS if not args.attempts or attempt.name in args.attempts]
    unknown = set(args.attempts) - {attempt.name for attempt in ATTEMPTS}
    if unknown:
        raise SystemExit(f"stress attempts: no attempt {', '.join(sorted(unknown))}")
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("stress attempts: PDK_ROOT is not set")
    head, last = design()
    print(f"stress attempts: design files as at commit {head} (last changed in {last}), {len(chosen)} attempts, "
          f"{args.jobs} runs at once", flush=True)

    # Prepare one copy per attempt
    folders = {attempt.name: prepare(attempt, out) for attempt in chosen}

    # Estimate the gate time constant of each free-gate point
    # An estimate run that already spans five time constants is kept as the
    # point's run.
    cycles = {}
    kept = []
    estimates = []
    free = [attempt for attempt in chosen if attempt.bench == "reference"]
    if free:
        tasks = [(attempt, folders[attempt.name], label, ESTIMATE_CYCLES) for attempt in free for label in attempt.points]
        print(f"estimating the gate time constants: {len(tasks)} runs of {ESTIMATE_CYCLES} cycles", flush=True)
        estimates = run_all(args.jobs, tasks)
        failed = [result for result in estimates if result["error"]]
        if failed:
            raise SystemExit(f"stress attempts: {len(failed)} estimate runs failed")
        for result in estimates:
            tau = time_constant(result["trace"])
            if tau is None:
                raise SystemExit(f"stress attempts: {result['attempt']} {result['label']} shows no gate settling within "
                                 f"{ESTIMATE_CYCLES} cycles, so its time constant is unknown")
            needed = cycles_for(tau)
            result["tau"] = tau
            if needed <= ESTIMATE_CYCLES:
                kept.append(result)
                needed = ESTIMATE_CYCLES
            cycles[result["attempt"], result["label"]] = needed
            print(f"  {result['attempt']} {result['label']}: time constant {tau:.0f} cycles, "
                  f"{needed} cycles", flush=True)

    # Run every other point of every attempt
    done = {(result["attempt"], result["label"]) for result in kept}
    tasks = [(attempt, folders[attempt.name], label, cycles.get((attempt.name, label))) for attempt in chosen
             for label in attempt.points if (attempt.name, label) not in done]
    print(f"running {len(tasks)} points", flush=True)
    results = run_all(args.jobs, tasks) + kept
    taus = {(result["attempt"], result["label"]): result["tau"] for result in estimates if "tau" in result}

    # Tabulate the figures and fail on any gap
    by_name = {attempt.name: attempt for attempt in chosen}
    lines = []
    gaps = []
    for result in sorted(results, key=lambda item: ([attempt.name for attempt in chosen].index(item["attempt"]),
                                                     [point[0] for point in POINTS].index(item["label"]))):
        attempt = by_name[result["attempt"]]
        value, drift, worst = figure(result, attempt)
        if result["error"] or value is None:
            gaps.append(f"{result['attempt']} {result['label']}: " + (result["error"] or "no figure"))
        elif attempt.bench == "reference" and (drift is None or drift >= DRIFT_LIMIT):
            gaps.append(f"{result['attempt']} {result['label']}: the cell current drifts {drift} %")
        lines.append({
            "attempt": result["attempt"], "group": attempt.group, "patches": " ".join(attempt.patches),
            "bench": attempt.bench, "point": result["label"], "corner": result["corner"],
            "pin_dbm": f"{result['power']:g}", "vdd": f"{result['cell']:g}",
            "cycles": result["cycles"] or 1000, "figure": next(point[4] for point in POINTS if point[0] == result["label"]),
            "value": "" if value is None else f"{value:.6g}", "drift_pct": "" if drift is None else f"{drift:.3g}",
            "worst_pair": worst, "view": result["view"], "seconds": f"{result['seconds']:.0f}",
            "time_constant": f"{taus[result['attempt'], result['label']]:.0f}" if (result["attempt"], result["label"]) in taus else "",
            "folder": str(result["folder"].relative_to(ROOT)), "command": result["command"],
        })
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "attempts.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(lines[0]))
        writer.writeheader()
        writer.writerows(lines)

    # Print one line per attempt
    print(f"design files as at commit {head}; figures in {out / 'attempts.csv'}")
    print(f"{'attempt':34} {'stress V':>9} {'PCE %':>7} {'tt -8 uA':>9} {'ss -8 uA':>9}  worst pair at 5 dBm")
    for attempt in chosen:
        row = {line["point"]: line for line in lines if line["attempt"] == attempt.name}
        cells = [row.get(label, {}).get("value", "") or "-" for label in ("stress", "pce", "charge_tt", "charge_ss_cold")]
        print(f"{attempt.name:34} {cells[0]:>9} {cells[1]:>7} {cells[2]:>9} {cells[3]:>9}  "
              f"{row.get('stress', {}).get('worst_pair', '')}")
    every = {id(result): result for result in results + estimates}.values()
    seconds = sum(result["seconds"] for result in every)
    print(f"stress attempts: {len(every)} runs, {seconds / 60:.0f} min of core time, "
          f"{(time.monotonic() - started) / 60:.0f} min of wall time")
    if gaps:
        print("stress attempts: FAILED, these points have no figure:", file=sys.stderr)
        for gap in gaps:
            print(f"  {gap}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
