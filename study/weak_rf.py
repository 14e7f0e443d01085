#!/usr/bin/env python3
"""Weak-RF drain against the stack leakage estimate"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from runs import log_figures  # noqa: E402

NVT_V = 0.039
RUN = re.compile(r"^(\w+)_pin_dbm_(-?[\d.]+)_vdd_([\d.]+)$")
NEEDED = ("gate_n_half_v", "gate_p_half_v", "mid_half_v", "icell_ua")


class EstimateError(Exception):
    pass


def multiplier(swing_n, swing_p, nvt=NVT_V):
    """Mean stack current over its RF-off value for gate swings about mid."""
    if not (math.isfinite(swing_n) and math.isfinite(swing_p)):
        raise EstimateError("a gate swing has no figure")
    return math.sqrt(float(np.i0(abs(swing_n) / nvt)) * float(np.i0(abs(swing_p) / nvt)))


def estimate(drain_na, bias_na, swing_n, swing_p, nvt=NVT_V):
    """Net cell current in uA: the bias plus the RF-off stack leakage times the multiplier, drawn."""
    stack = drain_na - bias_na
    if not stack > 0:
        raise EstimateError(f"the RF-off drain {drain_na:g} nA is not above the bias {bias_na:g} nA")
    return -(bias_na + stack * multiplier(swing_n, swing_p, nvt)) / 1000


def read_idle(path):
    """RF-off drain and bias in nA by (corner, cell), from doc/idle.csv."""
    rows = {}
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise EstimateError(f"cannot read {path} ({error.strerror})") from error
    for row in csv.DictReader(lines):
        try:
            rows[(row["corner"], float(row["vdd"]))] = (float(row["drain_na"]), float(row["bias_na"]))
        except (KeyError, TypeError, ValueError):
            raise EstimateError(f"{path} has a row without corner, vdd, drain_na and bias_na: {row}") from None
    if not rows:
        raise EstimateError(f"{path} has no rows")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pins", help="signoff sim output folder of the pins runs")
    parser.add_argument("--idle", default="doc/idle.csv", help="RF-off drain table")
    arguments = parser.parse_args()

    try:
        idle = read_idle(arguments.idle)
        logs = sorted(Path(arguments.pins).glob("spec/pins/*/run.log"))
        if not logs:
            raise EstimateError(f"{arguments.pins} holds no pins run")
        rows = []
        for log in logs:
            match = RUN.match(log.parent.name)
            if not match:
                raise EstimateError(f"{log.parent.name} names no corner, power and cell")
            corner, power, vdd = match.group(1), float(match.group(2)), float(match.group(3))
            figures = log_figures(log, EstimateError)
            missing = [name for name in NEEDED if not math.isfinite(figures.get(name, math.nan))]
            if missing:
                raise EstimateError(f"{log} prints no {', '.join(missing)}")
            if (corner, vdd) not in idle:
                raise EstimateError(f"{arguments.idle} has no RF-off row for {corner} at {vdd:g} V")
            drain, bias = idle[(corner, vdd)]
            swing_n = figures["gate_n_half_v"] - figures["mid_half_v"]
            swing_p = figures["gate_p_half_v"] - figures["mid_half_v"]
            rows.append((corner, vdd, power, figures["mid_half_v"], swing_n, swing_p, multiplier(swing_n, swing_p),
                         estimate(drain, bias, swing_n, swing_p), figures["icell_ua"]))
    except EstimateError as error:
        print(f"weak RF: {error}", file=sys.stderr)
        return 1

    # Print the estimate beside the simulated net current
    print("corner   cell  input   mid amp  Acn     Acp     multiplier  estimate (uA)  simulated (uA)")
    for corner, vdd, power, mid, swing_n, swing_p, factor, guess, simulated in sorted(rows, key=lambda r: (r[1], r[2])):
        print(f"{corner:8s} {vdd:4.1f}  {power:6.1f}  {mid:6.3f}  {swing_n:6.3f}  {swing_p:6.3f}  {factor:10.2f}  "
              f"{guess:13.3f}  {simulated:14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
