#!/usr/bin/env python3
"""Route A free-gate runs"""

import argparse
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

from patch_core import SOURCE, TARGET, patch  # noqa: E402
from runs import ROOT, RunError, log_figures, view_of  # noqa: E402

CONFIG = "study/routes/a/harvester.toml"
BENCH = "free"
OUT = Path("build") / "routes" / "a"
STRESS_LIMIT = 1.98

# Runs: name, corner and the deck parameters it sets
# The end-bias run starts with both varactors already at their end bias, so
# its gates begin at their taps with the compression in place. It reads the
# state that the free run approaches once the gate means have settled.
RUNS = {
    "check_300": ("ss_cold", {"pin_dbm": 5, "vdd": 1.5, "cycles": 300}),
    "ss_cold_5dbm_1p5v": ("ss_cold", {"pin_dbm": 5, "vdd": 1.5}),
    "ss_cold_5dbm_1p5v_end_bias": ("ss_cold", {"pin_dbm": 5, "vdd": 1.5, "cycles": 1000,
                                               "n_idle": -0.1, "p_idle": 0.1}),
}
FIGURES = ["free_stress_v", "free_icell_ua", "free_pce_pct", "free_s11_db", "free_drift_pct",
           "gate_n_offset_mv", "gate_p_offset_mv", "free_m2_gate_vbat_v", "free_m1_gate_vss_v",
           "free_m2_gate_mid_v", "free_m1_gate_mid_v"]


def command_of(name):
    corner, at = RUNS[name]
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner]
    for key, value in at.items():
        command += ["--at", f"{key}={value:g}"]
    return command + ["--samples", "0", "-j", "1", "--out", str(OUT / name)]


def body(path):
    """Return a netlist's lines without comments, for comparing two copies."""
    return [line for line in Path(path).read_text().splitlines() if line and not line.startswith("*")]


def report(name):
    """Print one run's figures and trace, and return whether route A holds there."""
    out = ROOT / OUT / name
    logs = sorted((out / "spec" / BENCH).glob("*/run.log"))
    if len(logs) != 1:
        raise RunError(f"{out}: {len(logs)} run logs, not one")

    # Check the patched netlist against the drawn core
    # The bench instantiates only the patched copy, so signoff extracts no core
    # in this run. A run of another bench after the last layout holds one.
    if view_of(out) == "schematic":
        raise RunError(f"{out}: the run used the core's schematic")
    gds = ROOT / "build" / "rectifier_core.gds"
    fresh = [path for path in (ROOT / "build").glob("**/netlists/rectifier_core.spice")
             if gds.is_file() and path.stat().st_mtime > gds.stat().st_mtime]
    if not fresh:
        print(f"  note: no extraction newer than {gds} to compare {SOURCE.name} with", flush=True)
    elif body(max(fresh, key=lambda path: path.stat().st_mtime)) != body(SOURCE):
        raise RunError(f"{SOURCE} differs from the newest extraction of the drawn core, so the patched copy is stale")

    figures = log_figures(logs[0])
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        raise RunError(f"{logs[0]}: no {', '.join(missing)}")
    print(f"{name}: " + ", ".join(f"{figure} = {figures[figure]:.4g}" for figure in FIGURES), flush=True)
    for line in logs[0].read_text(errors="replace").splitlines():
        if line.startswith("trace at cycle"):
            print(f"  {line}")
    return figures["free_stress_v"] <= STRESS_LIMIT and figures["free_icell_ua"] > 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=["ss_cold_5dbm_1p5v"], choices=sorted(RUNS))
    parser.add_argument("--report", action="store_true", help="read the runs already made, run nothing")
    arguments = parser.parse_args()

    # Patch the extracted core
    if not arguments.report:
        if not SOURCE.is_file():
            sys.exit(f"route A: {SOURCE} is missing, run make layout and signoff extract first")
        TARGET.parent.mkdir(parents=True, exist_ok=True)
        TARGET.write_text(patch(SOURCE.read_text()))
        print(f"route A: patched core in {TARGET}", flush=True)

    failed = False
    for name in arguments.names:
        # Run one point
        if not arguments.report:
            command = command_of(name)
            print(f"route A: {' '.join(command)}", flush=True)
            start = time.monotonic()
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (ROOT / OUT / f"{name}.log").write_text(result.stdout + result.stderr)
            print(f"route A: {name} took {(time.monotonic() - start) / 60:.1f} min, signoff exited {result.returncode}",
                  flush=True)

        # Read its figures
        try:
            holds = report(name)
        except RunError as error:
            print(f"route A: {name}: {error}", flush=True)
            failed = True
            continue
        print(f"route A: {name} {'holds' if holds else 'misses'} (stress at most {STRESS_LIMIT} V with net charge)",
              flush=True)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
