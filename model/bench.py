#!/usr/bin/env python3
"""Harvester model against the transistors"""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

from model import blocks
from model.harvester import Harvester, DeviceLaw, Network, ModelError, loss_total

ROOT = blocks.ROOT
PCE_DECK = os.path.join(ROOT, "bench", "pce.sp")
SWEEP_DBM = (-20.0, -17.5, -15.0, -12.5, -10.0, -7.5, -5.0, -2.5, 0.0, 2.5, 5.0)
LOSSES = ("reflection", "harmonics", "l1", "gate_path", "conduction", "reverse", "bias")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError("%s is not set" % name)
    return value


def build_model(folder, vdd):
    """Device laws and the linear network from the block simulations."""
    gate, mid, current = blocks.read_grid(os.path.join(folder, "m1_iv.txt"), ("v(gate_p)", "v(mid)", "i(vmid)"))
    m1 = DeviceLaw(gate, mid, current)
    gate, mid, current = blocks.read_grid(os.path.join(folder, "m2_iv.txt"), ("v(gate_n)", "v(mid)", "i(vcell)"))
    m2 = DeviceLaw(gate, mid, current)
    operating, response = blocks.read_network(os.path.join(folder, "network_ac.log"))

    # Responses to port, rf and mid drives at each harmonic
    def rows(name, sign=1):
        return [np.array([sign * response[(node, order, name)] for node in blocks.NODES])
                for order in range(blocks.HARMONICS)]

    # A source current flows out of its node, so the network takes its negative
    y = [np.array(matrix) for matrix in zip(rows("i_port", -1), rows("i_rf", -1), rows("i_mid", -1))]
    network = Network(y, rows("v_gate_n"), rows("v_gate_p"), rows("v_grf"), rows("i_l1"), rows("i_l2"),
                      operating["gate_n"], operating["gate_p"], operating["bias"], vdd)
    return Harvester(network, m1, m2)


def transient_deck(folder, header, netlist, vdd, pin_dbm):
    """The pce bench at this point, with the kit and cells of this run."""
    with open(netlist) as cells:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", cells.read(), re.M | re.I))
    lines = []
    with open(PCE_DECK) as deck:
        for line in deck:
            words = line.split()
            # Drop the deck's own kit and cell copies, keep its other files
            if words and words[0].lower() == ".lib":
                continue
            if words and words[0].lower() == ".include":
                path = os.path.normpath(os.path.join(os.path.dirname(PCE_DECK), words[1]))
                if not os.path.exists(path):
                    raise BenchError("%s includes %s, which is missing" % (PCE_DECK, path))
                with open(path) as included:
                    subcircuits = set(re.findall(r"^\.subckt\s+(\S+)", included.read(), re.M | re.I))
                if subcircuits and subcircuits <= defined:
                    continue
                line = ".include %s\n" % path
            if words and words[0].lower() == ".end":
                continue
            lines.append(line)
    title, body = lines[0], lines[1:]
    deck_path = os.path.join(folder, "pce.sp")
    with open(deck_path, "w") as deck:
        deck.write(title)
        deck.write(".include %s\n" % header)
        deck.write(".include %s\n" % netlist)
        deck.writelines(body)
        deck.write(".param vdd=%s\n.param pin_dbm=%s\n.end\n" % (vdd, pin_dbm))
    return deck_path


def run_transient(folder, header, netlist, vdd, pin_dbm):
    os.makedirs(folder, exist_ok=True)
    deck = transient_deck(folder, header, netlist, vdd, pin_dbm)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    print("model: running the pce transient", flush=True)
    log_path = os.path.join(folder, "pce.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    with open(log_path) as log:
        text = log.read()
    if done.returncode != 0 or "measurement void" in text:
        raise BenchError("the pce transient failed (exit %d), see %s" % (done.returncode, log_path))
    figures = {}
    for name in ("pce_pct", "s11_db", "icell_ua"):
        found = re.search(r"^%s = (\S+)\s*$" % name, text, re.M)
        if not found:
            raise BenchError("the pce transient printed no %s, see %s" % (name, log_path))
        figures[name] = float(found.group(1))
    return figures


def power_label(pin_dbm):
    # -7.5 dBm reads m7p5dbm, so that a figure name stays a word
    text = ("m" if pin_dbm < 0 else "p") + ("%g" % abs(pin_dbm)).replace(".", "p")
    return text + "dbm"


def print_model(report, suffix=""):
    print("pce_model%s_pct = %.4f" % (suffix, report["pce_pct"]))
    print("s11_model%s_db = %.4f" % (suffix, report["s11_db"]))
    print("icell_model%s_ua = %.4f" % (suffix, report["icell_ua"]))
    for name in LOSSES:
        print("loss_%s%s_pts = %.4f" % (name, suffix, report[name + "_pts"]))
    # Matching loss in all, and L2 alone, which the gate path holds
    print("loss_matching%s_pts = %.4f" % (suffix, report["matching_pts"]))
    print("loss_l2%s_pts = %.4f" % (suffix, report["l2_pts"]))
    print("rf_model%s_v = %.4f" % (suffix, report["rf_v"]))
    print("gate_n_model%s_v = %.4f" % (suffix, report["gate_n_v"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curve", action="store_true",
                        help="evaluate the model at every sweep power and run no transient")
    arguments = parser.parse_args()

    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        pin_dbm = None if arguments.curve else float(environment("SIGNOFF_PIN_DBM"))

        # Run the block simulations
        block_folder = os.path.join(folder, "blocks")
        os.makedirs(block_folder, exist_ok=True)
        blocks.run_blocks(block_folder, header, netlist)
        harvester = build_model(block_folder, vdd)

        # Evaluate the model
        if arguments.curve:
            for power, report in sorted(harvester.sweep(SWEEP_DBM).items()):
                print_model(report, "_" + power_label(power))
            return 0
        report = harvester.sweep([pin_dbm])[pin_dbm]
        if abs(loss_total(report) - 100) > 0.5:
            raise BenchError("the model's losses and PCE add up to %.2f, not 100" % loss_total(report))
        print_model(report)

        # Run the transistors at the same point
        figures = run_transient(os.path.join(folder, "pce"), header, netlist, vdd, pin_dbm)
        for name, value in figures.items():
            print("%s = %.4f" % (name, value))
        error = abs(report["pce_pct"] - figures["pce_pct"])
        print("error_pts = %s" % ("nan" if math.isnan(error) else "%.4f" % error))
    except (BenchError, blocks.BlockError, ModelError, OSError, ValueError) as problem:
        print("model bench failed: %s" % problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
