#!/usr/bin/env python3
"""L1 sweep of the harvester on the extracted core"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POINTS = [("tt", 0, 1.2), ("ss_cold", 0, 1.2), ("ff_hot", 0, 1.5), ("ss_cold", -8, 1.2)]
FIGURES = ("pce_pct", "icell_ua", "s11_db", "stress_v")


def prepare(value, out):
    # Copy the sources and the drawn core, then set L1
    folder = out / value
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", "build"))
    (folder / "build").mkdir()
    shutil.copy(ROOT / "build" / "rectifier_core.gds", folder / "build")
    schematic = folder / "xschem" / "lmatch.sch"
    text, count = re.subn(r"(\{name=L1\nl=)[^\n]+", r"\g<1>" + value, schematic.read_text())
    if count != 1:
        raise SystemExit(f"match sweep: L1 not found in {schematic}")
    schematic.write_text(text)
    subprocess.run(["make", "-s", "netlist"], cwd=folder, check=True, stdout=subprocess.DEVNULL)
    return folder


def simulate(folder, corner, dbm, vdd):
    # Run one pce point and read its figures
    # signoff sim exits non-zero when a figure misses a row here (stress at
    # 0 dBm is held to the 5 dBm row), so only a missing figure counts.
    out = f"build/pce_{corner}_{dbm}_{vdd}"
    result = subprocess.run(
        ["signoff", "sim", "signoff/harvester.toml", "pce", "--corner", corner,
         "--at", f"pin_dbm={dbm}", "--at", f"vdd={vdd}", "--samples", "0", "-j", "1", "--out", out],
        cwd=folder, capture_output=True, text=True)
    line = next((text for text in result.stdout.splitlines() if text.startswith("pce ")), "")
    figures = dict(re.findall(r"(\w+)=([-+\w.]+)", line.split(":", 1)[-1]))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        return None
    return {name: figures[name] for name in FIGURES}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="L1 values, such as 31n")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/match")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "build" / "rectifier_core.gds").exists():
        print("match sweep: build/rectifier_core.gds is missing, run make layout", file=sys.stderr)
        return 1

    # Prepare one copy per value
    folders = {value: prepare(value, out) for value in args.values}

    # Run every point of every value
    jobs = [(value, point) for value in args.values for point in POINTS]
    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = pool.map(lambda job: (job, simulate(folders[job[0]], *job[1])), jobs)
        for (value, (corner, dbm, vdd)), figures in results:
            if figures is None:
                failed += 1
                print(f"L1 {value} {corner} {dbm} dBm {vdd} V: no figure", flush=True)
            else:
                text = " ".join(f"{name}={figures[name]}" for name in FIGURES)
                print(f"L1 {value} {corner} {dbm} dBm {vdd} V: {text}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
