# Study runs through signoff sim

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

ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
RUN = re.compile(r"^(\w+) (\S+) ([^:]*): (.*)$")


def limits():
    """Return each row's bound from the locked table, as signoff words it."""
    bounds = {}
    with open(ROOT / LIMITS, "rb") as file:
        for row in tomllib.load(file)["spec"]:
            words = []
            if "min" in row:
                words.append(f"at least {row['min']:g}")
            if "max" in row:
                words.append(f"at most {row['max']:g}")
            bounds[row["name"]] = f"{' and '.join(words)} {row.get('unit', '')}".strip()
    return bounds


def number(text):
    """Return a printed figure as a float, or None where signoff printed none."""
    try:
        return float(text)
    except ValueError:
        return None


def read_output(text):
    """Return the figures of each run, the row verdicts and signoff's closing line."""
    runs = []
    rows = {}
    closing = ""
    for line in text.splitlines():
        if found := ROW.match(line):
            rows[found.group(1)] = {"status": found.group(2), "text": found.group(3)}
        elif line.startswith("Not a sign-off"):
            closing = line
        elif found := RUN.match(line):
            point = found.group(3).split()
            figures = [item.strip() for item in found.group(4).split(",")]
            if not all("=" in item for item in point + figures):
                continue
            point = dict(item.split("=", 1) for item in point)
            figures = dict(item.split("=", 1) for item in figures)
            runs.append({
                "bench": found.group(1),
                "corner": found.group(2),
                "point": {key: float(value) for key, value in point.items()},
                "figures": {key: number(value) for key, value in figures.items()},
            })
    return runs, rows, closing


def bench_notes(folder):
    """Return what the benches said about settling or a void run, by run folder."""
    notes = {}
    for log in sorted(folder.glob("spec/*/*/run.log")):
        said = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if "not settled" in line or line.startswith("measurement void")]
        if said:
            notes[log.parent.name] = said
    return notes


def simulate(name, bench, corner, at, out, schematic):
    """Run one signoff sim on one core and return what it printed."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for key, values in at.items():
        command += ["--at", f"{key}=" + ",".join(f"{value:g}" for value in values)]
    command += ["--samples", "0", "-j", "1", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.log").write_text(result.stdout + result.stderr)
    runs, rows, closing = read_output(result.stdout)
    return {
        "name": name,
        "command": " ".join(command),
        "returncode": result.returncode,
        "seconds": seconds,
        "runs": runs,
        "rows": rows,
        "closing": closing,
        "notes": bench_notes(ROOT / out),
        "error": "" if runs else (result.stdout + result.stderr).strip()[-2000:],
    }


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
    """Return the view of rectifier_core that signoff named, or 'unknown' if the runs disagree."""
    views = set()
    for result in results.values():
        plain = re.match(r"Not a sign-off\. Schematic of ([^;]*);", result["closing"])
        if result["closing"]:
            views.add("schematic" if plain and "rectifier_core" in plain.group(1).split(", ") else "extracted")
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
