"""Harvester block simulations for the model"""

import math
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
BLOCKS = ("m1_iv", "m2_iv", "network_ac")
NODES = ("port", "rf", "mid")
HARMONICS = 3


class BlockError(Exception):
    pass


def write_deck(folder, block, header, netlist):
    path = os.path.join(folder, block + ".sp")
    with open(path, "w") as deck:
        deck.write("* Model block %s\n" % block)
        deck.write(".include %s\n" % header)
        deck.write(".include %s\n" % netlist)
        deck.write(".include %s\n" % os.path.join(ROOT, "spice", "harvester.spice"))
        deck.write(".include %s\n" % os.path.join(DECKS, block + ".inc"))
        deck.write(".end\n")
    return path


def run_blocks(folder, header, netlist):
    """Run every block deck in folder, one ngspice thread each, in turn."""
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    for block in BLOCKS:
        deck = write_deck(folder, block, header, netlist)
        print("model: simulating block %s" % block, flush=True)
        log_path = os.path.join(folder, block + ".log")
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise BlockError("block %s: ngspice exited %d, see %s" % (block, done.returncode, log_path))
        with open(log_path) as log:
            text = log.read()
        for line in text.splitlines():
            if re.match(r"\s*(Error|error:)", line) or "singular matrix" in line or "Timestep too small" in line:
                raise BlockError("block %s: %s" % (block, line.strip()))


def read_table(path, columns):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise BlockError("%s is missing" % path)
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines:
        raise BlockError("%s is empty" % path)
    names = lines[0]
    if names[1:] != list(columns):
        raise BlockError("%s has columns %s, not %s" % (path, " ".join(names[1:]), " ".join(columns)))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BlockError("%s line %d has %d fields, not %d" % (path, number, len(fields), len(names)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BlockError("%s line %d is not numeric" % (path, number))
        if not all(math.isfinite(value) for value in values):
            raise BlockError("%s line %d is not finite" % (path, number))
        rows.append(values[1:])
    return np.array(rows)


def read_grid(path, columns):
    """Turn a nested DC sweep (inner sweep first) into a regular grid."""
    rows = read_table(path, columns)
    outer = np.unique(np.round(rows[:, 0], 9))
    inner = np.unique(np.round(rows[:, 1], 9))
    if outer.size < 2 or inner.size < 2 or outer.size * inner.size != rows.shape[0]:
        raise BlockError("%s is not a full grid (%d rows for %d x %d)"
                         % (path, rows.shape[0], outer.size, inner.size))
    current = rows[:, 2].reshape(outer.size, inner.size)
    if not (np.allclose(rows[:, 0].reshape(outer.size, inner.size), outer[:, None], atol=1e-6)
            and np.allclose(rows[:, 1].reshape(outer.size, inner.size), inner[None, :], atol=1e-6)):
        raise BlockError("%s is not ordered as a nested sweep" % path)
    return outer, inner, current


def read_network(path):
    """Read the operating point and the port, rf and mid responses."""
    if not os.path.exists(path):
        raise BlockError("%s is missing" % path)
    operating = {}
    response = {}
    with open(path) as log:
        for line in log:
            found = re.match(r"op (\w+) = (\S+)\s*$", line)
            if found:
                try:
                    operating[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise BlockError("%s: cannot read line %r" % (path, line.strip()))
                continue
            found = re.match(r"ac (\w+) (\d+) (\w+) = (\S+) (\S+)\s*$", line)
            if found:
                node, harmonic, name = found.group(1), int(found.group(2)), found.group(3)
                try:
                    response[(node, harmonic, name)] = complex(float(found.group(4)), float(found.group(5)))
                except ValueError:
                    raise BlockError("%s: cannot read line %r" % (path, line.strip()))
            elif line.startswith("ac ") or line.startswith("op "):
                raise BlockError("%s: cannot read line %r" % (path, line.strip()))
    for name in ("mid", "gate_n", "gate_p", "bias"):
        if name not in operating or not math.isfinite(operating[name]):
            raise BlockError("%s lacks the operating point of %s" % (path, name))
    names = ("i_port", "i_rf", "i_mid", "v_gate_n", "v_gate_p", "v_grf", "i_l1", "i_l2")
    for node in NODES:
        for harmonic in range(HARMONICS):
            for name in names:
                value = response.get((node, harmonic, name))
                if value is None or not (math.isfinite(value.real) and math.isfinite(value.imag)):
                    raise BlockError("%s lacks %s at harmonic %d for the %s drive" % (path, name, harmonic + 1, node))
    return operating, response
