# Study runs through signoff sim

import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "study/harvester.toml"

LIMITS = "signoff/harvester.limits.toml"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
AT_KEYS = ("pin_dbm", "vdd", "temp", "cycles")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"


class RunError(Exception):
    pass


def limits():
    """Return each row's bound from the locked table, as signoff words it."""
    bounds = {}
    for row in spec_rows().values():
        words = []
        if "min" in row:
            words.append(f"at least {row['min']:g}")
        if "max" in row:
            words.append(f"at most {row['max']:g}")
        bounds[row["name"]] = f"{' and '.join(words)} {row.get('unit', '')}".strip()
    return bounds


def spec_rows():
    """Return the rows of the locked table by name."""
    with open(ROOT / LIMITS, "rb") as file:
        return {row["name"]: row for row in tomllib.load(file)["spec"]}


def corner_names(config=CONFIG):
    """Return every corner name of the locked table and the configuration, longest first."""
    names = []
    for path in (ROOT / LIMITS, ROOT / config):
        with open(path, "rb") as file:
            names += [corner["name"] for corner in tomllib.load(file).get("corner", [])]
    return sorted(set(names), key=len, reverse=True)


def number(text):
    """Return a printed figure as a float, or None where the bench printed nan."""
    if text.strip().lower() in ("", "nan"):
        return None
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"'{text}' is no number") from None
    return value if math.isfinite(value) else None


def read_values(out):
    """Return the rows of OUT/spec/values.csv as dictionaries with a float value or None."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number_of_line, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise RunError(f"{path}, line {number_of_line}: {len(line)} fields")
        row = dict(zip(VALUES_HEADER, line))
        try:
            row["value"] = number(row["value"])
        except RunError as error:
            raise RunError(f"{path}, line {number_of_line}: {error}") from None
        rows.append(row)
    return rows


def read_log(path):
    """Return the bench's own 'name = value' figures of one run.log, a value of nan as None."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    figures = {}
    for number_of_line, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        if name in figures:
            raise RunError(f"{path}, line {number_of_line}: {name} printed twice")
        try:
            figures[name] = number(text)
        except RunError as error:
            raise RunError(f"{path}, line {number_of_line}: {error}") from None
    return figures


def log_figures(path, error=RunError):
    """Return read_log's figures with a printed nan as nan, raising error where read_log fails."""
    try:
        return {name: math.nan if value is None else value for name, value in read_log(path).items()}
    except RunError as failure:
        raise error(str(failure)) from None


def read_point(folder_name, corners, keys=AT_KEYS):
    """Split a run folder's name, such as ss_cold_pin_dbm_5.0_vdd_1.5, into its corner and point."""
    item = re.compile(f"({'|'.join(sorted(map(re.escape, keys), key=len, reverse=True))})_({NUMBER})(?:_|$)")
    for corner in corners:
        if folder_name.startswith(corner + "_"):
            rest = folder_name[len(corner) + 1:]
            point = {}
            while rest:
                found = item.match(rest)
                if not found:
                    raise RunError(f"run folder {folder_name}: cannot read the point at '{rest}'")
                point[found.group(1)] = float(found.group(2))
                rest = rest[found.end():]
            return corner, point
    raise RunError(f"run folder {folder_name}: no known corner")


def folder_name(where):
    """Return the run folder's name of a values.csv place, such as 'tt pin_dbm=0.0 vdd=1.2'."""
    return where.replace(" ", "_").replace("=", "_")


def read_runs(out, bench, config=CONFIG, keys=AT_KEYS):
    """Return the figures of every run of one bench under OUT.

    Figures that a row uses come from spec/values.csv, the others from the
    bench's own lines in each run.log. A run folder without a log, a garbled
    line or a values.csv row of no run raises RunError.
    """
    out = Path(out)
    rows = read_values(out)
    figure_of = {name: row["figure"].split(".", 1)[1] for name, row in spec_rows().items()
                 if row["figure"].startswith(bench + ".")}
    folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise RunError(f"{out / 'spec' / bench} holds no run")
    corners = corner_names(config)
    runs = {}
    for folder in folders:
        corner, point = read_point(folder.name, corners, keys)
        runs[folder.name] = {"bench": bench, "corner": corner, "point": point, "folder": folder,
                             "figures": read_log(folder / "run.log")}
    for row in rows:
        if row["row"] not in figure_of:
            continue
        name = folder_name(row["where"])
        if name not in runs:
            raise RunError(f"{out / 'spec' / 'values.csv'}: row {row['row']} at '{row['where']}' has no run folder")
        runs[name]["figures"][figure_of[row["row"]]] = row["value"]
    return list(runs.values())


def verdicts(out):
    """Return each row's verdict over the runs under OUT, from values.csv and the locked bounds.

    A row is missed where a figure lies outside its bound, and not measured
    where a run printed none.
    """
    table = spec_rows()
    found = {}
    for row in read_values(out):
        spec = table.get(row["row"])
        if spec is None:
            raise RunError(f"{out}: values.csv names {row['row']}, which the locked table lacks")
        value = row["value"]
        if value is None:
            status = "not measured"
        elif ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"]):
            status = "missed"
        else:
            status = "met"
        text = "no figure" if value is None else f"{value:g} {row['unit']} at {row['where']}"
        rank = {"met": 0, "missed": 1, "not measured": 2}[status]
        if row["row"] not in found or rank > found[row["row"]]["rank"]:
            found[row["row"]] = {"status": status, "text": text, "rank": rank}
    return found


def view_of(out):
    """Return the view of rectifier_core that signoff simulated under OUT."""
    netlists = Path(out) / "netlists"
    if (netlists / "rectifier_core.schematic.spice").is_file():
        return "schematic"
    if (netlists / "rectifier_core.spice").is_file():
        return "extracted"
    return "unknown"


def bench_notes(folder):
    """Return what the benches said about settling or a void run, by run folder."""
    notes = {}
    for log in sorted(folder.glob("spec/*/*/run.log")):
        said = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if "not settled" in line or line.startswith("measurement void")]
        if said:
            notes[log.parent.name] = said
    return notes


def simulate(name, bench, corner, at, out, schematic, config=CONFIG, root=ROOT):
    """Run one signoff sim on one core and return the figures of its run folders."""
    command = ["signoff", "sim", config, bench, "--corner", corner]
    for key, values in at.items():
        command += ["--at", f"{key}=" + ",".join(f"{value:g}" for value in values)]
    command += ["--samples", "0", "-j", "1", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    start = time.monotonic()
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    seconds = time.monotonic() - start
    folder = Path(root) / out
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    found = {
        "name": name,
        "command": " ".join(command),
        "returncode": result.returncode,
        "seconds": seconds,
        "runs": [],
        "rows": {},
        "view": view_of(folder),
        "notes": bench_notes(folder),
        "error": "",
    }
    try:
        found["runs"] = read_runs(folder, bench, config, tuple(AT_KEYS) + tuple(at))
        found["rows"] = verdicts(folder)
    except RunError as error:
        found["runs"] = []
        found["error"] = f"{error}; signoff said: " + (result.stdout + result.stderr).strip()[-2000:]
    return found


def simulate_all(jobs, tasks):
    """Run the tasks on a pool of single-core workers and report each as it ends."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(simulate, *task): task[0] for task in tasks}
        for count, done in enumerate(as_completed(pending), 1):
            result = done.result()
            results[result["name"]] = result
            state = "done" if result["runs"] else f"failed (exit {result['returncode']})"
            print(f"[{count}/{len(tasks)}] {result['name']} {state} in {result['seconds']:.0f} s", flush=True)
            if not result["runs"]:
                print(result["error"], file=sys.stderr, flush=True)
    return results


def view(results):
    """Return the view of rectifier_core that every run used, or 'unknown' if they disagree."""
    views = {result["view"] for result in results.values()}
    return views.pop() if len(views) == 1 else "unknown"


def quoted(cells):
    """Return one line of a csv-table."""
    return ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in cells)


def table(header, lines):
    """Return an RST csv-table."""
    return "\n".join([".. csv-table::", f"   :header: {quoted(header)}", ""] + [f"   {quoted(line)}" for line in lines]) + "\n"


def shown(value, digits):
    """Format a figure, or say that there is none."""
    return "none" if value is None else f"{value:.{digits}f}"
