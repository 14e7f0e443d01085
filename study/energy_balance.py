#!/usr/bin/env python3
"""Energy balance of a pce run"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

SOURCE_OHMS = 50.0
WINDOW_CYCLES = 100
KEPT_CYCLES = 210
SAVE_CHUNK = 100
WRITE_CHUNK = 400
GROUND = ("0", "gnd")
DUT = "dut"
KIT_PREFIX = "sky130_fd_pr__"
SECTION_PATTERN = re.compile(r"^rg[a-z]*_gate_\d+_?$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

GROUPS = (
    ("reflection", "reflection"),
    ("l1", "L1"),
    ("l2", "L2"),
    ("m1", "M1"),
    ("m2", "M2"),
    ("sections", "gate-end feed sections"),
    ("feeds", "other feeds and divider"),
    ("mim", "MIM capacitors"),
    ("pads", "pads"),
    ("parasitic", "extracted parasitic capacitors"),
    ("wells", "well junctions"),
    ("hold", "gate hold"),
    ("cell", "cell"),
)


class BalanceError(Exception):
    pass


class Element:
    """One leaf element of the flattened deck."""

    def __init__(self, name, kind, nodes, model, path, parent, params, local=(), line=-1):
        self.name = name
        self.kind = kind
        self.nodes = nodes
        self.model = model
        self.path = path
        self.parent = parent
        self.params = params
        self.local = list(local)
        self.line = line
        self.line_words = []
        self.group = None
        self.terms = []

    @property
    def flat(self):
        return ".".join(self.path + [self.name])


# Read the deck

def logical_lines(text):
    """Join continuation lines and drop comment lines."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            lines.append(raw)
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + stripped[1:]
            continue
        lines.append(raw)
    return lines


def inline(path, seen=None):
    """The deck's lines with every relative .include read in place."""
    path = Path(path)
    seen = seen or set()
    if path.resolve() in seen:
        raise BalanceError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    try:
        text = path.read_text()
    except OSError as error:
        raise BalanceError(f"cannot read {path} ({error.strerror})") from error
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() in (".include", ".inc") and len(words) == 2:
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                lines.extend(inline(path.parent / target, seen))
                continue
        if words and words[0].lower() == ".lib" and len(words) >= 2 and not os.path.isabs(words[1].strip("'\"")):
            raise BalanceError(f"{path} reads a library by a relative path, {words[1]}")
        lines.append(line)
    return lines


def split_instance(words):
    """Nodes, subcircuit name and parameters of an X line."""
    end = len(words)
    for index, word in enumerate(words[1:], 1):
        if "=" in word or word == "params:":
            end = index
            break
    if end < 3:
        raise BalanceError(f"instance line without nodes: {' '.join(words)}")
    params = {}
    for word in words[end:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key] = value
    return words[1:end - 1], words[end - 1], params


def parse(lines):
    """Subcircuit definitions and top-level element lines, by line index."""
    subcircuits = {}
    top = []
    current = None
    control = False
    for index, line in enumerate(lines):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0]
        if head == ".control":
            control = True
            continue
        if head == ".endc":
            control = False
            continue
        if control:
            continue
        if head == ".subckt":
            if current is not None:
                raise BalanceError(f"nested .subckt at line {index + 1}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = {"name": words[1], "ports": ports, "body": []}
            continue
        if head == ".ends":
            if current is None:
                raise BalanceError(f".ends without .subckt at line {index + 1}")
            subcircuits.setdefault(current["name"], current)
            current = None
            continue
        if head.startswith("."):
            continue
        (current["body"] if current is not None else top).append(index)
    if current is not None:
        raise BalanceError(f"subcircuit {current['name']} has no .ends")
    return subcircuits, top


def element(lines, index, path, parent, mapping):
    """An element line as an Element with its nodes mapped to flat names."""
    words = lines[index].lower().split()
    name = words[0]
    kind = name[0]

    def flat(node):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        return ".".join(path + [node])

    if kind == "x":
        nodes, model, params = split_instance(words)
    elif kind in "rcldvib":
        if len(words) < 3:
            raise BalanceError(f"element line without two nodes: {lines[index].strip()}")
        nodes, model, params = words[1:3], (words[3] if len(words) > 3 else ""), {}
    elif kind in "eg":
        nodes, model, params = words[1:5], "", {}
    elif kind == "m":
        nodes, model, params = words[1:5], words[5], {}
    else:
        nodes, model, params = [], "", {}
    return Element(name, kind, [flat(node) for node in nodes], model, path, parent, params, nodes, index)


def flatten(lines, dut=DUT):
    """Every leaf element of the DUT, and the top-level elements, kit devices and fixtures kept whole."""
    subcircuits, top = parse(lines)
    leaves = []

    def walk(indices, path, parent, mapping):
        for index in indices:
            item = element(lines, index, path, parent, mapping)
            definition = subcircuits.get(item.model) if item.kind == "x" else None
            fixture = not path and item.name != "x" + dut
            if definition is None or item.model.startswith(KIT_PREFIX) or fixture:
                leaves.append(item)
                continue
            if len(definition["ports"]) != len(item.nodes):
                raise BalanceError(f"{item.flat} has {len(item.nodes)} nodes where {item.model} has "
                                   f"{len(definition['ports'])} ports")
            inner = dict(zip(definition["ports"], item.nodes))
            walk(definition["body"], path + [item.name], item.model, inner)

    walk(top, [], None, {})
    return leaves, subcircuits


# Group the elements

def section_lengths(schematic):
    """Total gate-end section length per gate net, from the schematic netlist."""
    lengths = {}
    lines = inline(schematic)
    subcircuits, _ = parse(lines)
    for definition in subcircuits.values():
        for index in definition["body"]:
            words = lines[index].lower().split()
            if not words or words[0][0] != "x" or not SECTION_PATTERN.match(words[0][1:]):
                continue
            nodes, _, params = split_instance(words)
            length = float(params.get("l", "nan"))
            if not math.isfinite(length):
                raise BalanceError(f"{schematic}: section {words[0]} has no length")
            key = words[0][1:].split("_gate_")[0]
            lengths.setdefault(key, []).append((nodes, length))
    if not lengths:
        raise BalanceError(f"{schematic} holds no gate-end feed section (RG*_GATE_*)")
    totals = {}
    for key, sections in lengths.items():
        gates = [node for nodes, _ in sections for node in nodes if node.startswith("gate")]
        if len(set(gates)) != 1:
            raise BalanceError(f"{schematic}: the {key.upper()}_GATE sections do not end on one gate net")
        totals[gates[0]] = sum(length for _, length in sections)
    return totals


def mark_sections(resistors, gate, total):
    """Walk the resistor chain from a gate and return the elements within total um."""
    on_net = {}
    for item in resistors:
        for node in item.nodes[:2]:
            on_net.setdefault(node, []).append(item)
    marked = []
    net = gate
    length = 0.0
    previous = None
    while length < total - 1e-9:
        choices = [item for item in on_net.get(net, []) if item is not previous]
        if len(choices) != 1:
            raise BalanceError(f"the feed from {gate} branches or ends at {net} after {length:g} um "
                               f"of the {total:g} um of sections")
        previous = choices[0]
        if "l" not in previous.params:
            raise BalanceError(f"{previous.flat} has no length")
        length += float(previous.params["l"])
        marked.append(previous)
        net = previous.nodes[1] if previous.nodes[0] == net else previous.nodes[0]
    if abs(length - total) > 1e-6:
        raise BalanceError(f"the feed from {gate} has {length:g} um where the sections hold {total:g} um")
    return marked


def classify(leaves, sections, dut=DUT):
    """Put each element under the DUT into its group, or fail."""
    prefix = "x" + dut
    inside = [item for item in leaves if item.path[:1] == [prefix]]
    if not inside:
        raise BalanceError(f"the deck has no instance x{dut}")
    unknown = []
    for item in inside:
        model = item.model
        if item.kind == "x" and model.startswith(KIT_PREFIX):
            if "fet_" in model:
                gate = item.nodes[1]
                if gate == f"{prefix}.gate_p":
                    item.group = "m1"
                elif gate == f"{prefix}.gate_n":
                    item.group = "m2"
            elif "__res_" in model:
                item.group = "feeds"
            elif "__cap_mim" in model:
                item.group = "mim"
        elif item.parent == "coil" and item.kind in "rl":
            coil = item.path[-1]
            if re.fullmatch(r"xl\d+", coil):
                item.group = coil[1:]
        elif item.kind == "c" and item.parent == "rectifier_core":
            item.group = "parasitic"
        elif item.kind == "c" and item.name.startswith("cpad"):
            item.group = "pads"
        elif item.kind == "d":
            item.group = "wells"
        if item.group is None or item.group not in dict(GROUPS):
            unknown.append(item.flat)
    if unknown:
        raise BalanceError(f"no group for {len(unknown)} element(s): {', '.join(unknown[:8])}")

    # Take the gate-end sections out of the feeds
    resistors = [item for item in inside if item.group == "feeds"]
    for gate, total in sections.items():
        for item in mark_sections(resistors, f"{prefix}.{gate}", total):
            item.group = "sections"
    return inside


# Copy the deck

def fixture(leaves, dut=DUT):
    """Top-level elements that touch a net of the DUT."""
    prefix = "x" + dut
    nets = {node for item in leaves if item.path[:1] == [prefix] for node in item.nodes}
    return [item for item in leaves if not item.path and item.name != prefix
            and any(node in nets and node != "0" for node in item.nodes)]


def current_vector(item):
    """The ngspice vector of a two-terminal element's current."""
    flat = ".".join(item.path + [item.name])
    name = flat if not item.path else f"{item.kind}.{flat}"
    if item.kind == "v":
        return f"i({name})"
    if item.kind == "d":
        return f"@{name}[id]"
    return f"@{name}[i]"


def add_terms(items, edits, inserts):
    """Give each element its (voltage, current) terms and the ammeters they need."""
    for item in items:
        item.terms = []
        if item.kind in "rcldv":
            current = current_vector(item)
            item.terms = [(item.nodes[0], current, 1.0), (item.nodes[1], current, -1.0)]
            continue
        if item.kind != "x":
            raise BalanceError(f"{item.flat}: no power term for a '{item.kind}' element")
        # A definition used twice gets its ammeters once
        fresh = item.line not in edits
        words = list(item.line_words)
        ammeters = []
        for position, (local, node) in enumerate(zip(item.local, item.nodes)):
            if node == "0":
                continue
            between = f"bal_{item.name}_{position}"
            source = f"vbal_{item.name}_{position}"
            words[1 + position] = between
            ammeters.append(f"{source} {local} {between} 0")
            flat_source = ".".join(item.path + [source])
            vector = f"i(v.{flat_source})" if item.path else f"i({flat_source})"
            item.terms.append((node, vector, 1.0))
        if fresh:
            edits[item.line] = words
            inserts[item.line] = ammeters


def control_value(lines, pattern, what):
    """The last value that a deck line sets, as a float."""
    found = None
    for line in lines:
        match = re.match(pattern, line.strip(), re.I)
        if match:
            found = match.group(1)
    if found is None:
        raise BalanceError(f"the deck does not set {what}")
    try:
        return float(found)
    except ValueError:
        raise BalanceError(f"the deck sets {what} to '{found}'") from None


def build(run_deck, schematic, folder, dut=DUT):
    """Write the balance copy of a run's deck and return its terms."""
    lines = inline(run_deck)
    leaves, subcircuits = flatten(lines, dut)
    for item in leaves:
        item.line_words = lines[item.line].split()
    inside = classify(leaves, section_lengths(schematic), dut)
    outside = fixture(leaves, dut)
    names = {item.name: item for item in outside}
    for needed in (f"xrf_{dut}", f"vcell_{dut}"):
        if needed not in names:
            raise BalanceError(f"the deck has no {needed} on the DUT")

    # Check the source resistance that the available power assumes
    definition = subcircuits.get(names[f"xrf_{dut}"].model)
    resistors = [lines[index].lower().split() for index in (definition or {}).get("body", [])
                 if lines[index].lower().split()[:1] == ["rsource"]]
    if len(resistors) != 1 or len(resistors[0]) < 4 or resistors[0][3] not in ("50", "50.0"):
        raise BalanceError(f"the source of x{dut} is not 50 ohm")

    # Insert the ammeters and note each term
    edits = {}
    inserts = {}
    add_terms(inside + outside, edits, inserts)

    # Start the output 210 cycles before the end
    # Every current of the whole run would take gigabytes, and both windows
    # of the measurement lie within the last 200 cycles.
    frequency = control_value(lines, r"^\.param\s+f0\s*=\s*(\S+)$", "the carrier (.param f0)")
    cycles = control_value(lines, r"^set\s+cycles\s*=\s*(\S+)$", "the cycle count (set cycles)")
    if cycles < KEPT_CYCLES + 1:
        raise BalanceError(f"the run has {cycles:g} cycles, fewer than the {KEPT_CYCLES} that the copy keeps")
    start = (cycles - KEPT_CYCLES) / frequency
    tran = [index for index, line in enumerate(lines) if re.match(r"^\s*tran\s", line, re.I)]
    if len(tran) != 1:
        raise BalanceError(f"the deck has {len(tran)} tran lines where one is expected")
    words = lines[tran[0]].split()
    if len(words) != 5:
        raise BalanceError(f"the tran line '{lines[tran[0]].strip()}' does not give step, stop, start and maximum step")
    words[3] = f"{start:.9e}"

    # List the vectors once, in a fixed order
    # ngspice refuses a save or write line with too many vectors, so they go
    # in chunks.
    vectors = []
    for item in inside + outside:
        for node, current, _ in item.terms:
            for vector in ((f"v({node})" if node != "0" else None), current):
                if vector and vector not in vectors:
                    vectors.append(vector)
    level = f"v(xrf_{dut}.level)"
    if level not in vectors:
        vectors.append(level)
    saves = [f"save {' '.join(vectors[start:start + SAVE_CHUNK])}" for start in range(0, len(vectors), SAVE_CHUNK)]
    writes = ["set filetype=binary"]
    files = []
    for number, begin in enumerate(range(0, len(vectors), WRITE_CHUNK)):
        files.append(f"balance_{number}.raw")
        writes.append(f"write {files[-1]} time {' '.join(vectors[begin:begin + WRITE_CHUNK])}")

    # Write the copy
    output = []
    for index, line in enumerate(lines):
        if index == tran[0]:
            output.extend(saves)
            output.append(" ".join(words))
            output.extend(writes)
            continue
        output.append(" ".join(edits[index]) if index in edits else line)
        output.extend(inserts.get(index, []))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "balance.sp").write_text("\n".join(output) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return {"inside": inside, "outside": outside, "vectors": vectors, "files": files,
            "frequency": frequency, "level": level, "dut": dut}


# Read the results

def read_raw(path):
    """Names and columns of a real binary ngspice raw file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BalanceError(f"cannot read {path} ({error.strerror})") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BalanceError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise BalanceError(f"{path} holds flags '{fields.get('Flags')}', not real data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BalanceError(f"{path} has no variable or point count") from None
    if count != len(names):
        raise BalanceError(f"{path} lists {len(names)} variables where its header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BalanceError(f"{path} holds {len(body)} bytes where {count} x {points} doubles need {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise BalanceError(f"{path} holds a value that is not finite")
    return names, table


def window_weights(time, width):
    """Weights that take the trapezoid mean of a sampled wave over the last width seconds."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BalanceError("the time vector is too short or not increasing")
    opening = time[-1] - width
    if time[0] > opening:
        raise BalanceError(f"the data start at {time[0]:.4g} s, after the window opens at {opening:.4g} s")
    before, after = time[:-1], time[1:]
    low = np.maximum(before, opening)
    share = np.clip(after - low, 0, None)
    middle = (low + after) / 2
    fraction = (middle - before) / (after - before)
    weights = np.zeros(len(time))
    weights[:-1] += share * (1 - fraction)
    weights[1:] += share * fraction
    return weights / width


def load(folder, plan):
    """Every listed vector over the run's last points, by name."""
    columns = {}
    time = None
    for number, name in enumerate(plan["files"]):
        names, table = read_raw(Path(folder) / name)
        begin = number * WRITE_CHUNK
        expected = ["time"] + plan["vectors"][begin:begin + WRITE_CHUNK]
        if len(names) != len(expected):
            raise BalanceError(f"{name} holds {len(names)} vectors where {len(expected)} were written")
        if time is None:
            time = table[:, 0]
        elif len(table) != len(time) or not np.array_equal(table[:, 0], time):
            raise BalanceError(f"{name} has another time vector")
        for column, vector in enumerate(expected[1:], 1):
            columns[vector] = table[:, column]
    if time is None:
        raise BalanceError("no raw file was written")
    return time, columns


def printed(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BalanceError(f"the log prints {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BalanceError(f"the log prints {name} as '{found[0]}'") from None


def balance(time, columns, plan, pce_pct):
    """Shares of the available power in points, and the closure error."""
    weights = window_weights(time, WINDOW_CYCLES / plan["frequency"])

    def mean(vector):
        return float(np.dot(weights, vector))

    def power(item):
        total = 0.0
        for node, current, sign in item.terms:
            if node != "0":
                total += sign * mean(columns[f"v({node})"] * columns[current])
        return total

    emf = float(np.mean(columns[plan["level"]]))
    available = emf ** 2 / (8 * SOURCE_OHMS)
    if not available > 0:
        raise BalanceError("the source level is zero, so the run has no available power")
    shares = {key: 0.0 for key, _ in GROUPS}
    counts = {key: 0 for key, _ in GROUPS}
    for item in plan["inside"]:
        shares[item.group] += power(item)
        counts[item.group] += 1
    dut = plan["dut"]
    for item in plan["outside"]:
        if item.name == f"xrf_{dut}":
            key = "reflection"
            shares[key] += available
        elif item.name in (f"vcell_{dut}", f"vbias_{dut}"):
            key = "cell"
        elif item.name.startswith("xhold"):
            key = "hold"
        else:
            raise BalanceError(f"no group for the fixture element {item.flat}")
        shares[key] += power(item)
        counts[key] += 1
    # Sum the shares against the pce bench
    # The simulated powers add up to zero at every time step, because the
    # solution holds KCL and KVL, so a closure error points at an element
    # left out rather than at the integration.
    points = {key: 100 * value / available for key, value in shares.items()}
    losses = sum(value for key, value in points.items() if key != "cell")
    closure = 100 - losses - pce_pct
    return {"available_w": available, "points": points, "counts": counts, "pce_pct": pce_pct,
            "balance_pct": 100 - losses, "closure_pts": closure}


def report(result, title):
    lines = [title, "  %-34s %9s %6s" % ("share", "points", "parts")]
    for key, label in GROUPS:
        lines.append("  %-34s %9.3f %6d" % (label, result["points"][key], result["counts"][key]))
    lines.append("  available power %.4g uW, pce bench %.3f %%, available less losses %.3f %%, closure %+.3f points"
                 % (1e6 * result["available_w"], result["pce_pct"], result["balance_pct"], result["closure_pts"]))
    return "\n".join(lines)


def run(run_folder, schematic, folder, limit=0.5):
    """Balance one signoff pce run, print it and return the result."""
    run_folder = Path(run_folder)
    deck = run_folder / "run.sp"
    log = run_folder / "run.log"
    if not deck.exists() or not log.exists():
        raise BalanceError(f"{run_folder} holds no run.sp and run.log of a pce run")
    pce_pct = printed(log.read_text(errors="replace"), "pce_pct")
    if not math.isfinite(pce_pct):
        raise BalanceError(f"the pce run in {run_folder} printed no figure (pce_pct = nan)")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    print(f"balance: writing the copy of {deck}", flush=True)
    plan = build(deck, schematic, folder)
    print(f"balance: {len(plan['inside'])} elements, {len(plan['vectors'])} vectors, running ngspice", flush=True)
    with open(folder / "balance.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", "balance.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = (folder / "balance.log").read_text(errors="replace")
    if done.returncode != 0 or "measurement void" in text:
        raise BalanceError(f"the copy failed (exit {done.returncode}), see {folder / 'balance.log'}")
    copy_pct = printed(text, "pce_pct")
    time, columns = load(folder, plan)
    result = balance(time, columns, plan, pce_pct)
    result["copy_pct"] = copy_pct
    for name in plan["files"]:
        (folder / name).unlink()
    print(report(result, f"balance of {run_folder.name}"), flush=True)
    print(f"  the copy printed pce_pct = {copy_pct:.4f}, the cell's own mean gives {result['points']['cell']:.4f}",
          flush=True)
    if abs(copy_pct - pce_pct) > 0.01:
        raise BalanceError(f"the copy reads {copy_pct:.4f} % where the run read {pce_pct:.4f} %")
    check(result, limit)
    return result


def check(result, limit):
    if not abs(result["closure_pts"]) <= limit:
        raise BalanceError(f"the balance misses the pce bench by {result['closure_pts']:+.3f} points, "
                           f"more than {limit:g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of a pce run (OUT/spec/pce/RUN)")
    parser.add_argument("--schematic", default="build/rectifier_core.spice", help="schematic netlist of the core")
    parser.add_argument("--out", required=True, help="folder for the copy")
    arguments = parser.parse_args()
    try:
        run(arguments.run, arguments.schematic, arguments.out)
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
