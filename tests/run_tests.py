#!/usr/bin/env python3
"""Measurement include tests"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "tests"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
WATCHDOG_SECONDS = 600

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXPECT = re.compile(r"^\*\s*expect:\s*(.*?)\s*$")
VALUE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*\+-\s*(\S+)$")
NAN = re.compile(r"^([A-Za-z_]\w*)\s*=\s*nan$")
ABSENT = re.compile(r"^absent\s+([A-Za-z_]\w*)$")
SAYS = re.compile(r"^says\s+(.+)$")


def read_expectations(deck):
    """Return the case's expectations, or raise ValueError on a line it cannot read."""
    expectations = []
    for number, line in enumerate(deck.read_text().splitlines(), 1):
        found = EXPECT.match(line)
        if not found:
            continue
        text = found.group(1)
        if text == "void":
            expectations.append(("void",))
        elif match := VALUE.match(text):
            expectations.append(("value", match.group(1), float(match.group(2)), float(match.group(3))))
        elif match := NAN.match(text):
            expectations.append(("nan", match.group(1)))
        elif match := ABSENT.match(text):
            expectations.append(("absent", match.group(1)))
        elif match := SAYS.match(text):
            expectations.append(("says", match.group(1)))
        else:
            raise ValueError(f"line {number}: unreadable expectation '{text}'")
    if not expectations:
        raise ValueError("no expectation")
    return expectations


def read_figures(output):
    """Return the printed figures by name, and the names printed more than once."""
    figures = {}
    repeated = set()
    for line in output.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if name in figures:
            repeated.add(name)
        figures[name] = value
    return figures, repeated


def judge(expectations, returncode, output):
    """Return the list of failures of one finished run."""
    figures, repeated = read_figures(output)
    failures = [f"{name} printed more than once" for name in sorted(repeated)]
    void = any(kind[0] == "void" for kind in expectations)
    if void:
        if returncode == 0:
            failures.append("ngspice exited 0 from a void measurement")
        numbers = sorted(name for name, value in figures.items() if math.isfinite(value))
        if numbers:
            failures.append("void measurement printed " + ", ".join(numbers))
    elif returncode != 0:
        failures.append(f"ngspice exited {returncode}")
    for expectation in expectations:
        kind = expectation[0]
        if kind == "value":
            name, wanted, tolerance = expectation[1:]
            if name not in figures:
                failures.append(f"{name} not printed")
            elif not abs(figures[name] - wanted) <= tolerance:
                failures.append(f"{name} = {figures[name]:g}, expected {wanted:g} +- {tolerance:g}")
        elif kind == "nan":
            name = expectation[1]
            if name not in figures:
                failures.append(f"{name} not printed")
            elif not math.isnan(figures[name]):
                failures.append(f"{name} = {figures[name]:g}, expected nan")
        elif kind == "absent":
            if expectation[1] in figures:
                failures.append(f"{expectation[1]} printed")
        elif kind == "says":
            if expectation[1] not in output:
                failures.append(f"no line says '{expectation[1]}'")
    return failures


def run_case(deck):
    """Run one deck in its own folder and return its name, failures and run time."""
    started = time.monotonic()
    try:
        expectations = read_expectations(deck)
    except ValueError as error:
        return deck.stem, [str(error)], 0.0
    folder = WORK / deck.stem
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=WATCHDOG_SECONDS,
        )
    except OSError as error:
        return deck.stem, [f"ngspice did not start: {error}"], time.monotonic() - started
    except subprocess.TimeoutExpired:
        return deck.stem, [f"no result after {WATCHDOG_SECONDS} s"], time.monotonic() - started
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    failures = judge(expectations, result.returncode, result.stdout)
    return deck.stem, failures, time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3, choices=[1, 2, 3], help="ngspice runs at once")
    parser.add_argument("cases", nargs="*", help="case names, default all")
    arguments = parser.parse_args()

    decks = sorted(CASES.glob("*.sp"))
    if arguments.cases:
        wanted = set(arguments.cases)
        decks = [deck for deck in decks if deck.stem in wanted]
        missing = wanted - {deck.stem for deck in decks}
        if missing:
            print("no such case: " + ", ".join(sorted(missing)))
            print(f"0 passed, {len(missing)} failed")
            return 1
    if not decks:
        print(f"no case in {CASES}")
        print("0 passed, 1 failed")
        return 1

    passed = failed = 0
    print(f"running {len(decks)} cases, {arguments.jobs} at once", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = [pool.submit(run_case, deck) for deck in decks]
        for done, run in enumerate(as_completed(runs), 1):
            name, failures, seconds = run.result()
            verdict = "FAIL" if failures else "pass"
            print(f"[{done}/{len(decks)}] {verdict} {name} ({seconds:.1f} s)", flush=True)
            for failure in failures:
                print(f"    {failure}", flush=True)
            if failures:
                failed += 1
            else:
                passed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
