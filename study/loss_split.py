#!/usr/bin/env python3
"""Loss split of the extracted harvester against the model"""

import argparse
import math
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import energy_balance  # noqa: E402
from energy_balance import GROUPS, BalanceError  # noqa: E402
from runs import log_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "study/harvester.toml"
POINTS = (("tt", 0.0, 1.2), ("ss_cold", -8.0, 1.2), ("ss_cold", 5.0, 1.5))
CLOSURE_LIMIT = 0.5
MODEL_LOSSES = ("reflection", "harmonics", "l1", "l2", "gate_path", "conduction", "reverse", "bias")
COMPARED = (
    ("reflection, harmonics included", ("reflection", "harmonics"), ("reflection",)),
    ("L1", ("l1",), ("l1",)),
    ("L2", ("l2",), ("l2",)),
    ("rest of the gate path (feeds, gates, MIM, pads, parasitics)", ("gate_path", "-l2"),
     ("sections", "feeds", "-bias", "mim", "pads", "parasitic", "hold")),
    ("M1, M2 and the well junctions", ("conduction", "reverse"), ("m1", "m2", "wells")),
    ("bias divider, DC", ("bias",), ("bias",)),
    ("PCE", ("pce",), ("cell",)),
)


def label(corner, power, vdd):
    return f"{corner}, {power:g} dBm, {vdd:g} V"


def folder_name(corner, power, vdd):
    return f"{corner}_{'m' if power < 0 else 'p'}{abs(power):g}dbm_{vdd:g}v".replace(".", "p")


def simulate(bench, corner, power, vdd, out):
    """One signoff sim on one core; its exit code is not the verdict, the figures are."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"pin_dbm={power:g}",
               "--at", f"vdd={vdd:g}", "--samples", "0", "-j", "1", "--out", str(out)]
    start = time.monotonic()
    with open(f"{out}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    shown = command[:-1] + [str(Path(out).relative_to(ROOT)) if Path(out).is_relative_to(ROOT) else str(out)]
    return " ".join(shown), time.monotonic() - start


def one_log(folder, bench, name):
    logs = sorted(Path(folder).glob(f"spec/{bench}/*/{name}"))
    if len(logs) != 1:
        raise BalanceError(f"{folder} holds {len(logs)} {bench} runs where one is expected")
    return logs[0]


def model_split(path):
    """The model's shares in points, from its bench log."""
    printed = log_figures(path, BalanceError)
    shares = {}
    for name in MODEL_LOSSES:
        key = f"loss_{name}_pts"
        if key not in printed or not math.isfinite(printed[key]):
            raise BalanceError(f"{path} prints no {key}")
        shares[name] = printed[key]
    for name, key in (("pce", "pce_model_pct"), ("s11", "s11_model_db")):
        if key not in printed:
            raise BalanceError(f"{path} prints no {key}")
        shares[name] = printed[key]
    return shares


def total(shares, names):
    return sum(-shares[name[1:]] if name.startswith("-") else shares[name] for name in names)


def point(corner, power, vdd, out, schematic):
    """Run the pce bench, its balance and the model at one point."""
    folder = Path(out) / folder_name(corner, power, vdd)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    title = label(corner, power, vdd)
    result = {"title": title, "error": "", "commands": [], "seconds": {}}
    try:
        print(f"loss split: {title}: running the pce bench", flush=True)
        command, seconds = simulate("pce", corner, power, vdd, folder / "pce")
        result["commands"].append(command)
        result["seconds"]["pce"] = seconds
        log = one_log(folder / "pce", "pce", "run.log")
        start = time.monotonic()
        balance = energy_balance.run(log.parent, schematic, folder / "balance", math.inf)
        result["seconds"]["balance"] = time.monotonic() - start
        try:
            energy_balance.check(balance, CLOSURE_LIMIT)
        except BalanceError as error:
            result["error"] = str(error)
        printed = log_figures(log, BalanceError)
        bias = printed.get("bias_na", math.nan)
        balance["points"]["bias"] = 100 * vdd * bias * 1e-9 / balance["available_w"]
        balance["s11_db"] = printed.get("s11_db", math.nan)
        result["balance"] = balance

        print(f"loss split: {title}: running the model", flush=True)
        command, seconds = simulate("model", corner, power, vdd, folder / "model")
        result["commands"].append(command)
        result["seconds"]["model"] = seconds
        result["model"] = model_split(one_log(folder / "model", "model", "command.log"))
    except (BalanceError, OSError) as error:
        result["error"] = result["error"] or str(error)
        print(f"loss split: {title}: {error}", file=sys.stderr, flush=True)
    return result


def quoted(cells):
    return ", ".join('"' + str(cell) + '"' for cell in cells)


def table(header, rows):
    lines = [".. csv-table::", f"   :header: {quoted(header)}", ""]
    return "\n".join(lines + [f"   {quoted(row)}" for row in rows]) + "\n"


def record(results):
    """The tables of the run in RST."""
    done = [result for result in results if "balance" in result]
    header = ["Share (points)"] + [result["title"] for result in done]
    rows = [[name] + [f"{result['balance']['points'][key]:.2f}" for result in done] for key, name in GROUPS]
    rows.append(["available less losses"] + [f"{result['balance']['balance_pct']:.2f}" for result in done])
    rows.append(["pce bench, pce_pct"] + [f"{result['balance']['pce_pct']:.2f}" for result in done])
    rows.append(["closure error"] + [f"{result['balance']['closure_pts']:+.4f}" for result in done])
    text = ["Transistor balance", "", table(header, rows)]
    for result in done:
        if "model" not in result:
            continue
        model, points = result["model"], result["balance"]["points"]
        lines = []
        for name, model_names, transistor_names in COMPARED:
            mine, theirs = total(model, model_names), total(points, transistor_names)
            lines.append([name, f"{mine:.2f}", f"{theirs:.2f}", f"{mine - theirs:+.2f}"])
        lines.append(["S11 (dB)", f"{model['s11']:.2f}", f"{result['balance']['s11_db']:.2f}",
                      f"{model['s11'] - result['balance']['s11_db']:+.2f}"])
        text += [f"Model against transistors, {result['title']}", "",
                 table(["Share (points)", "model", "transistors", "model less transistors"], lines)]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/loss_split", help="folder for the runs and the record")
    parser.add_argument("--schematic", default="build/rectifier_core.spice", help="schematic netlist of the core")
    parser.add_argument("--jobs", type=int, default=2, help="points run at once, one core each")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    schematic = ROOT / arguments.schematic

    # Run the points side by side
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda item: point(*item, out, schematic), POINTS))
    print(f"loss split: {len(POINTS)} points in {(time.monotonic() - start) / 60:.1f} min", flush=True)

    # Write the record and judge the closure
    text = record(results)
    (out / "loss_split.rst").write_text(text)
    print(text)
    for result in results:
        seconds = ", ".join(f"{name} {value:.0f} s" for name, value in result["seconds"].items())
        print(f"{result['title']}: {seconds}")
        for command in result["commands"]:
            print(f"  {command}")
    failed = [result for result in results if result["error"]]
    for result in failed:
        print(f"loss split failed at {result['title']}: {result['error']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
