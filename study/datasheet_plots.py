#!/usr/bin/env python3
"""Datasheet plots and tables of the power sweep"""

# The datasheet PNGs and the marked tables of doc/datasheet.rst are drawn
# from the recorded sweep files (doc/sweep.csv, doc/idle.csv and
# doc/weak_rf.csv from the extracted core, doc/model_sweep.csv from the
# behavioural model), and are committed with them. Run make datasheet after
# any of them changes.

import argparse
import math
import sys
from pathlib import Path

GENERATOR = "study/datasheet_plots.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
CELLS = (1.2, 1.5)
POWERS = (-20.0, -17.5, -15.0, -12.5, -10.0, -7.5, -5.0, -2.5, 0.0, 2.5, 5.0)
LIMITS = "signoff/harvester.limits.toml"
LIMIT_ROW = "pce_0dbm"

SWEEP_TEXT = ("corner", "run")
SWEEP_COLUMNS = ("corner", "vdd", "pin_dbm", "pce_pct", "s11_db", "icell_ua", "stress_v", "run")
MODEL_TEXT = ("corner",)
IDLE_TEXT = ("corner", "run")
IDLE_COLUMNS = ("corner", "vdd", "drain_na", "bias_na", "run")
WEAK_TEXT = ("corner", "sensitivity_dbm", "worst_at_dbm", "run")
WEAK_COLUMNS = ("corner", "vdd", "sensitivity_dbm", "worst_drain_na", "worst_at_dbm", "idle_drain_na",
                "points_below", "run")
TABLES = {
    "net current": "doc/sweep.csv",
    "drain": "doc/idle.csv and doc/weak_rf.csv",
}
MODEL_COLUMNS = ("corner", "vdd", "pin_dbm", "pce_model_pct", "s11_model_db", "reflection_pts",
                 "l1_pts", "gate_path_pts", "conduction_pts", "reverse_pts", "other_pts")

TRANSISTOR_SOURCE = "transistors: extracted core, make sweep"
MODEL_SOURCE = "model: make sweep"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
SHARES = (
    ("pce_model_pct", "PCE", "tab:green"),
    ("conduction_pts", "conduction", "tab:orange"),
    ("reverse_pts", "reverse leakage", "tab:red"),
    ("reflection_pts", "reflection", "tab:blue"),
    ("l1_pts", "L1", "tab:purple"),
    ("gate_path_pts", "gate path", "tab:brown"),
    ("other_pts", "other", "tab:gray"),
)


class SweepError(Exception):
    pass


def read_table(path, columns, text_columns):
    """Return the rows of a sweep file as dicts keyed by (corner, vdd, pin_dbm)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})") from error

    # Find the header
    numbered = [(number, line.strip()) for number, line in enumerate(lines, 1)]
    numbered = [(number, line) for number, line in numbered if line and not line.startswith("#")]
    if not numbered:
        raise SweepError(f"{path}: no header line")
    header = [name.strip() for name in numbered[0][1].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SweepError(f"{path}: column {', '.join(missing)} missing from the header")

    # Parse the rows
    rows = {}
    for number, line in numbered[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        row = {}
        for name, field in zip(header, fields):
            if name not in columns:
                continue
            if name in text_columns:
                row[name] = field
            else:
                row[name] = parse_figure(field, f"{path}:{number}: {name}")
        key = (row["corner"], row["vdd"], row["pin_dbm"])
        if not all(math.isfinite(value) for value in key[1:]):
            raise SweepError(f"{path}:{number}: vdd and pin_dbm must be finite")
        if key in rows:
            raise SweepError(f"{path}:{number}: {describe(key)} appears twice")
        rows[key] = row
    return rows


def parse_figure(field, where):
    # Take nan as a figure that did not settle, and refuse inf
    if field.lower() == "nan":
        return math.nan
    try:
        value = float(field)
    except ValueError:
        raise SweepError(f"{where} reads '{field}', which is neither a number nor nan") from None
    if not math.isfinite(value):
        raise SweepError(f"{where} reads '{field}', which is neither a number nor nan")
    return value


def read_sweep(path):
    return read_table(path, SWEEP_COLUMNS, SWEEP_TEXT)


def read_cells(path, columns, text_columns):
    """Rows of a per-corner table keyed by (corner, vdd)."""
    path = Path(path)
    try:
        lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})") from error
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise SweepError(f"{path}: no header line")
    header = [name.strip() for name in lines[0][1].split(",")]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SweepError(f"{path}: column {', '.join(missing)} missing from the header")
    rows = {}
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        row = {}
        for name, field in zip(header, fields):
            if name in text_columns:
                row[name] = field
            elif name in columns:
                row[name] = parse_figure(field, f"{path}:{number}: {name}")
        key = (row["corner"], row["vdd"])
        if key in rows:
            raise SweepError(f"{path}:{number}: {key[0]} at {key[1]:g} V appears twice")
        rows[key] = row
    return rows


def read_idle(path):
    return read_cells(path, IDLE_COLUMNS, IDLE_TEXT)


def read_weak(path):
    return read_cells(path, WEAK_COLUMNS, WEAK_TEXT)


def current_text(value):
    # Keep three figures without an exponent, as the table reads in uA
    if math.isnan(value):
        return "no figure"
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.2f}"


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in row[1:])
    return lines


def current_table(sweep, path):
    """Net cell current against input power, each corner and cell, on the 2.5 dB grid."""
    rows = [["Cell, corner"] + [f"{dbm:g}" for dbm in POWERS[:-1]] + [f"{POWERS[-1]:g} dBm"]]
    for vdd in CELLS:
        for corner in CORNERS:
            powers, values = series(sweep, corner, vdd, "icell_ua", path)
            by_power = dict(zip(powers, values))
            rows.append([f"{vdd:g} V, {corner}"] + [current_text(by_power[dbm]) for dbm in POWERS])
    return list_table(rows)


def drain_table(idle, weak, idle_path, weak_path):
    """RF-off drain beside the worst drain below the sensitivity, each corner and cell."""
    rows = [["Corner, cell", "Drain, RF off", "Bias", "Worst drain under weak RF", "At", "Sensitivity"]]
    for corner in CORNERS:
        for vdd in CELLS:
            key = (corner, vdd)
            if key not in idle:
                raise SweepError(f"{idle_path}: no row for {corner} at {vdd:g} V")
            if key not in weak:
                raise SweepError(f"{weak_path}: no row for {corner} at {vdd:g} V")
            off, under = idle[key], weak[key]
            worst = under["worst_drain_na"]
            rows.append([f"{corner}, {vdd:g} V", f"{off['drain_na']:.0f} nA", f"{off['bias_na']:.0f} nA",
                         "no figure" if math.isnan(worst) else f"{worst:.0f} nA",
                         "none" if under["worst_at_dbm"] == "none" else f"{under['worst_at_dbm']} dBm",
                         "none" if under["sensitivity_dbm"] == "none" else f"{under['sensitivity_dbm']} dBm"])
    return list_table(rows)


def fill(text, name, lines, path):
    """Replace the lines between a table's markers in the datasheet."""
    begin = f".. begin {name} table, written by {GENERATOR} from {TABLES[name]}"
    end = f".. end {name} table"
    source = text.splitlines()
    starts = [number for number, line in enumerate(source) if line.strip() == begin]
    ends = [number for number, line in enumerate(source) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SweepError(f"{path}: no single pair of markers '{begin}' and '{end}'")
    return "\n".join(source[:starts[0] + 1] + [""] + lines + [""] + source[ends[0]:]) + "\n"


def read_model(path):
    return read_table(path, MODEL_COLUMNS, MODEL_TEXT)


def describe(key):
    corner, vdd, dbm = key
    return f"{corner}, {vdd:g} V cell, {dbm:g} dBm"


def series(rows, corner, vdd, name, path, required=True):
    """Return (powers, values) of one corner and cell, nan kept as a gap."""
    points = sorted((key[2], row[name]) for key, row in rows.items()
                    if key[0] == corner and math.isclose(key[1], vdd))
    if required:
        if not points:
            raise SweepError(f"{path}: no point at {corner}, {vdd:g} V cell")
        found = [dbm for dbm, _ in points]
        absent = [dbm for dbm in POWERS if not any(math.isclose(dbm, other) for other in found)]
        if absent:
            text = ", ".join(f"{dbm:g}" for dbm in absent)
            raise SweepError(f"{path}: no point at {corner}, {vdd:g} V cell, {text} dBm")
    return [dbm for dbm, _ in points], [value for _, value in points]


def has_corner(rows, corner, vdd):
    return any(key[0] == corner and math.isclose(key[1], vdd) for key in rows)


def new_figure(columns=1):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, columns, figsize=(6.4, 4.2), dpi=100, sharey=True, squeeze=False)
    return figure, list(axes[0])


def finish(figure, axes, sources, legend=True, bottom=0.04):
    for axis in axes:
        axis.set_xlabel("available input power (dBm)")
        axis.grid(True, color="0.85")
    if legend:
        axes[0].legend(fontsize=8, loc="best")
    figure.text(0.5, 0.012, "; ".join(sources + (f"drawn by {GENERATOR}",)),
                ha="center", va="bottom", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return figure


def read_limit(path):
    """The PCE row's least value and its input power, from the locked table."""
    import tomllib
    try:
        with open(path, "rb") as table:
            rows = tomllib.load(table).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})")
    for row in rows:
        if row.get("name") == LIMIT_ROW:
            try:
                return float(row["min"]), float(row["at"]["pin_dbm"])
            except (KeyError, TypeError, ValueError):
                break
    raise SweepError(f"{path}: no row {LIMIT_ROW} with a min and one pin_dbm")


def plot_pce(sweep, model, sweep_path, model_path, limit):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        powers, values = series(sweep, corner, 1.2, "pce_pct", sweep_path)
        axis.plot(powers, values, "-o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
    for corner in CORNERS:
        powers, values = series(model, corner, 1.2, "pce_model_pct", model_path, required=corner == "tt")
        if powers:
            axis.plot(powers, values, "--", color=COLOURS[corner], label=f"{corner}, model")
        else:
            print(f"note: {model_path} has no {corner} at 1.2 V, so its model curve is left out")
    least, power = limit
    axis.plot([power], [least], "k*", markersize=11, label=f"limit {least:g}% at {power:g} dBm")
    axis.axhline(0, color="0.3", linewidth=0.8)
    axis.set_ylabel("PCE (%)")
    axis.set_title("Power conversion efficiency, 1.2 V cell")
    return finish(figure, [axis], (TRANSISTOR_SOURCE, MODEL_SOURCE))


def plot_s11(sweep, model, sweep_path, model_path):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        powers, values = series(sweep, corner, 1.2, "s11_db", sweep_path)
        axis.plot(powers, values, "-o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
    sources = (TRANSISTOR_SOURCE,)

    # Draw the model only where it gives S11
    for corner in CORNERS:
        powers, values = series(model, corner, 1.2, "s11_model_db", model_path, required=False)
        if any(math.isfinite(value) for value in values):
            axis.plot(powers, values, "--", color=COLOURS[corner], label=f"{corner}, model")
            sources = (TRANSISTOR_SOURCE, MODEL_SOURCE)
    axis.set_ylabel("S11 (dB)")
    axis.set_title("Input reflection, 1.2 V cell")
    return finish(figure, [axis], sources)


def plot_losses(model, model_path):
    corners = ["tt"] + (["ss_cold"] if has_corner(model, "ss_cold", 1.2) else [])
    figure, axes = new_figure(len(corners))
    for axis, corner in zip(axes, corners):
        columns = []
        for name, _, _ in SHARES:
            powers, values = series(model, corner, 1.2, name, model_path)
            columns.append(values)

        # Blank a whole power point when any share is nan, so the stack never shifts
        for index in range(len(powers)):
            shares = [values[index] for values in columns]
            if any(math.isnan(share) for share in shares):
                for values in columns:
                    values[index] = math.nan
            elif abs(sum(shares) - 100) > 1:
                print(f"warning: {model_path}: {describe((corner, 1.2, powers[index]))} "
                      f"sums to {sum(shares):.1f} points", file=sys.stderr)
        axis.stackplot(powers, columns, labels=[label for _, label, _ in SHARES],
                       colors=[colour for _, _, colour in SHARES], alpha=0.85)
        axis.set_ylim(0, 100)
        axis.set_xlim(min(powers), max(powers))
        axis.set_xticks([dbm for dbm in POWERS if dbm.is_integer() and dbm % 5 == 0])
        axis.set_title(f"Power split, {corner}, 1.2 V cell", fontsize=10)
    axes[0].set_ylabel("share of available power (points)")

    # Place the legend under the panels, listed from the top of the stack down
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles[::-1], labels[::-1], fontsize=8, loc="lower center", ncol=4,
                  bbox_to_anchor=(0.5, 0.045), frameon=False)
    return finish(figure, axes, (MODEL_SOURCE,), legend=False, bottom=0.15)


def plot_current(sweep, sweep_path):
    figure, axes = new_figure(len(CELLS))
    for axis, vdd in zip(axes, CELLS):
        for corner in CORNERS:
            powers, values = series(sweep, corner, vdd, "icell_ua", sweep_path)
            axis.plot(powers, values, "-o", color=COLOURS[corner], markersize=4, label=corner)
        axis.axhline(0, color="0.3", linewidth=0.8)

        # Keep the linear band narrow, so a small discharge current still shows below zero
        axis.set_yscale("symlog", linthresh=1)
        axis.set_title(f"{vdd:g} V cell", fontsize=10)
    axes[0].set_ylabel("net cell current (uA)")
    figure.suptitle("Net charging current into the cell", fontsize=11)
    return finish(figure, axes, (TRANSISTOR_SOURCE,))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default="doc/sweep.csv", help="transistor sweep (make sweep)")
    parser.add_argument("--model", default="doc/model_sweep.csv", help="model sweep")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--limits", default=LIMITS, help="locked specification table")
    parser.add_argument("--idle", default="doc/idle.csv", help="RF-off drain")
    parser.add_argument("--weak", default="doc/weak_rf.csv", help="drain under weak RF")
    parser.add_argument("--datasheet", default="doc/datasheet.rst", help="datasheet whose marked tables are filled")
    args = parser.parse_args()
    out = Path(args.out)

    # Read both sweeps
    try:
        print(f"reading {args.sweep}")
        sweep = read_sweep(args.sweep)
        print(f"reading {args.model}")
        model = read_model(args.model)
        print(f"reading {args.limits}")
        limit = read_limit(args.limits)
        print(f"reading {args.idle} and {args.weak}")
        idle = read_idle(args.idle)
        weak = read_weak(args.weak)
        if not out.is_dir():
            raise SweepError(f"{out}: no such folder")

        # Fill the datasheet's tables
        try:
            datasheet = Path(args.datasheet).read_text()
        except OSError as error:
            raise SweepError(f"{args.datasheet}: cannot read ({error.strerror})") from error
        datasheet = fill(datasheet, "net current", current_table(sweep, args.sweep), args.datasheet)
        datasheet = fill(datasheet, "drain", drain_table(idle, weak, args.idle, args.weak), args.datasheet)

        # Draw every figure before writing any, so a gap in the data leaves the old PNGs in place
        import matplotlib
        matplotlib.use("Agg")
        figures = {
            "pce_vs_power.png": plot_pce(sweep, model, args.sweep, args.model, limit),
            "s11_vs_power.png": plot_s11(sweep, model, args.sweep, args.model),
            "loss_split.png": plot_losses(model, args.model),
            "cell_current.png": plot_current(sweep, args.sweep),
        }
        for name, figure in figures.items():
            print(f"writing {out / name}")
            figure.savefig(out / name, dpi=100, metadata={"Software": GENERATOR})
        print(f"writing {out / 'datasheet.rst'}")
        (out / "datasheet.rst").write_text(datasheet)
    except SweepError as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
