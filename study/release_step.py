#!/usr/bin/env python3
"""Cell current across the gate hold release"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ANCHOR = "let meas_ibias = $meas_mean_w2\n"
PRINT = 'echo "release step: held $&meas_icell1 A, released $&meas_icell A, available $&meas_pavail W, cell $&meas_vdd V"\n'
STEP = re.compile(r"release step: held (\S+) A, released (\S+) A, available (\S+) W, cell (\S+) V")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a pce run folder that signoff sim wrote (spec/pce/POINT)")
    parser.add_argument("--sense", help="capacitance of the last section of the hold's sense low-pass in place of 1p, such as 10p")
    parser.add_argument("--keep-hold", action="store_true", help="never release the gate hold")
    parser.add_argument("--out", default="build/study_release")
    args = parser.parse_args()
    source = Path(args.run)
    target = ROOT / args.out / (source.name + (f"_sense_{args.sense}" if args.sense else "") + ("_held" if args.keep_hold else ""))

    # Copy the generated deck and print both window currents
    # The bench prints no figure when its drift test fails, so the copy
    # prints the window means itself.
    target.mkdir(parents=True, exist_ok=True)
    for name in ["run.sp", "cells.spice"]:
        shutil.copy(source / name, target / name)
    deck = (target / "run.sp").read_text()
    if ANCHOR not in deck:
        print(f"release step: {source / 'run.sp'} is no pce run deck", file=sys.stderr)
        return 1
    deck = deck.replace(ANCHOR, ANCHOR + PRINT, 1)

    # Slow the hold's sense low-pass if asked
    if args.sense:
        deck, count = re.subn(r"^csense mean 0 1p$", f"csense mean 0 {args.sense}", deck, flags=re.M)
        if count != 1:
            print("release step: the hold's sense capacitor was not found", file=sys.stderr)
            return 1

    # Keep the hold to the end if asked
    if args.keep_hold:
        deck, count = re.subn(r"^let meas_release = meas_cycles - 110$", "let meas_release = meas_cycles + 1000", deck, flags=re.M)
        if count != 1:
            print("release step: the hold release was not found", file=sys.stderr)
            return 1
    (target / "run.sp").write_text(deck)

    # Run it on one core
    settings = target / "settings"
    settings.mkdir(exist_ok=True)
    (settings / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    print(f"release step: running {target / 'run.sp'}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(settings)))
    (target / "run.log").write_text(result.stdout + result.stderr)
    found = STEP.search(result.stdout)
    if result.returncode != 0 or not found:
        print(f"release step: the run failed, see {target / 'run.log'}", file=sys.stderr)
        return 1

    # Report both windows as efficiency
    held, released, available, cell = (float(value) for value in found.groups())
    print(f"held window:     {1e6 * held:.3f} uA, PCE {100 * cell * held / available:.3f} %")
    print(f"released window: {1e6 * released:.3f} uA, PCE {100 * cell * released / available:.3f} %")
    print(f"step: {100 * (released - held) / abs(held):.2f} % of the held current")
    for line in result.stdout.splitlines():
        if "not settled" in line or line.startswith(("pce_pct", "s11_db", "drift_pct")):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
