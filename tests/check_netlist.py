#!/usr/bin/env python3
# Rectifier core netlist check

import ast
import math
import re
import sys

PINS = ["rf", "grf", "gate_p", "gate_n", "mid", "vbat", "vbias", "vss"]
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
POLY = "sky130_fd_pr__res_high_po_0p35"
WELLS = {
    "jnwell": ("vss", "mid"),
    "jpwell": ("mid", "vbat"),
    "jdnwell": ("vss", "vbat"),
}
SECTIONS = 20
WELLS_PATH = "spice/harvester.spice"
SECTION_UM = 10.0
NODE_COUNT = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?[a-z]*(?![\w.])")

results = {"passed": 0, "failed": 0}


def check(name, ok, detail=""):
    if ok:
        results["passed"] += 1
        print(f"PASS {name}")
    else:
        results["failed"] += 1
        print(f"FAIL {name}: {detail}")
    return ok


class NetlistError(Exception):
    pass


def tokens(line):
    out, word, depth, quote = [], "", 0, ""
    for char in line:
        if quote:
            word += char
            if char == quote:
                quote = ""
        elif char in "'\"":
            word += char
            quote = char
        elif char == "{":
            word += char
            depth += 1
        elif char == "}":
            word += char
            depth -= 1
        elif char.isspace() and depth == 0:
            if word:
                out.append(word)
            word = ""
        else:
            word += char
    if quote or depth:
        raise NetlistError(f"unbalanced quote or brace: {line}")
    if word:
        out.append(word)
    return out


def number(text):
    def scale(match):
        value = float(match.group(1) + (match.group(2) or ""))
        return repr(value * SUFFIX.get(match.group(3) or "", 1.0))
    return NUMBER.sub(scale, text)


def evaluate(expression, params, seen=()):
    expression = expression.strip().strip("'\"{}").strip()

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operators = {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}
            if type(node.op) in operators:
                return operators[type(node.op)]
            if isinstance(node.op, ast.Div):
                return left / right
            if isinstance(node.op, ast.Pow):
                return left ** right
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and len(node.args) == 1:
            functions = {"int": lambda v: float(math.trunc(v)), "abs": abs, "sqrt": math.sqrt}
            if node.func.id in functions:
                return functions[node.func.id](walk(node.args[0]))
        if isinstance(node, ast.Name):
            if node.id not in params or node.id in seen:
                raise NetlistError(f"cannot resolve {node.id} in {expression}")
            return evaluate(params[node.id], params, seen + (node.id,))
        raise NetlistError(f"cannot evaluate {expression}")

    try:
        return walk(ast.parse(number(expression), mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise NetlistError(f"cannot evaluate {expression}: {error}")


def instance(line):
    words = tokens(re.sub(r"\s*=\s*", "=", line))
    name, rest = words[0], words[1:]
    count = next((index for index, word in enumerate(rest) if "=" in word), len(rest))
    positional, named = rest[:count], rest[count:]
    if any("=" not in word for word in named):
        raise NetlistError(f"positional field after a parameter: {line}")
    params = dict(word.split("=", 1) for word in named)
    letter = name[0]
    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"subcircuit call without nodes: {line}")
        nodes, model = positional[:-1], positional[-1]
    elif letter in NODE_COUNT:
        if len(positional) < NODE_COUNT[letter] + 1:
            raise NetlistError(f"too few fields: {line}")
        nodes, model = positional[:NODE_COUNT[letter]], positional[NODE_COUNT[letter]]
    else:
        raise NetlistError(f"unknown element {name}")
    return {"name": name, "nodes": nodes, "model": model, "params": params}


def read_core(path):
    with open(path) as handle:
        raw = handle.read().lower().splitlines()

    # join continuation lines
    lines = []
    for text in raw:
        stripped = text.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line at the top of the file")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    blocks, current = [], None
    for text in lines:
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError("nested .subckt")
            current = {"name": words[1], "pins": words[2:], "devices": []}
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            blocks.append(current)
            current = None
        elif current is None:
            raise NetlistError(f"line outside the subcircuit: {text}")
        elif words[0] == ".model":
            if len(words) < 3 or words[2] != "d":
                raise NetlistError(f"unexpected model card: {text}")
            current.setdefault("models", []).append(words[1])
        else:
            current["devices"].append(instance(text))
    if current is not None:
        raise NetlistError("missing .ends")
    return blocks


def feed_chain(devices, gate):
    terminals = {}
    for device in devices:
        for node in device["nodes"]:
            terminals[node] = terminals.get(node, 0) + 1
    poly = [device for device in devices if device["model"] == POLY]
    chain, node, used = [], gate, set()
    while True:
        nexts = [device for device in poly
                 if device["name"] not in used and node in device["nodes"][:2]]
        if len(nexts) != 1:
            raise NetlistError(f"{len(nexts)} poly resistors continue the feed at {node}")
        section = nexts[0]
        used.add(section["name"])
        chain.append(section)
        first, second = section["nodes"][:2]
        node = second if first == node else first
        inner = terminals[node] == 2 and sum(node in device["nodes"][:2] for device in poly) == 2
        if not inner:
            return chain, node


def check_wells(path):
    try:
        blocks = {block["name"]: block for block in read_core(path)}
    except (OSError, NetlistError) as error:
        check("top level read", False, str(error))
        return
    wells = blocks.get("core_wells")
    if not check("core_wells present", wells is not None, f"no core_wells in {path}"):
        return
    check("core_wells pins", wells["pins"] == ["mid", "vbat", "vss"], " ".join(wells["pins"]))
    for model, nodes in WELLS.items():
        found = [device for device in wells["devices"] if device["model"] == model]
        if not check(f"{model} well diode present", len(found) == 1, f"{len(found)} found"):
            continue
        diode = found[0]
        check(f"{model} nodes", tuple(diode["nodes"]) == nodes, " ".join(diode["nodes"]))
        for key, low, high in (("area", 1, 1e5), ("pj", 1, 1e4)):
            try:
                value = evaluate(diode["params"][key], diode["params"])
                check(f"{model} {key} in um", low <= value <= high, f"{value}")
            except (KeyError, NetlistError) as error:
                check(f"{model} {key} in um", False, f"missing or unreadable {error}")
        check(f"{model} card present", model in wells.get("models", []), "no .model card")
    for harvester in ("harvester",):
        block = blocks.get(harvester)
        calls = [device for device in block["devices"] if device["model"] == "core_wells"] if block else []
        check(f"{harvester} places core_wells once", len(calls) == 1, f"{len(calls)} found")


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/rectifier_core.spice"
    print(f"reading {path}")

    # read the netlist
    try:
        blocks = read_core(path)
    except (OSError, NetlistError) as error:
        check("netlist read", False, str(error))
        return finish()
    check("netlist read", True)
    if not check("one subcircuit", len(blocks) == 1, f"{len(blocks)} blocks"):
        return finish()
    core = blocks[0]
    check("subcircuit name", core["name"] == "rectifier_core", core["name"])
    check("pin order", core["pins"] == PINS, " ".join(core["pins"]))
    devices = core["devices"]
    named = {device["name"]: device for device in devices}

    # check the two devices
    expected = {"xm1": (PFET, ["vss", "gate_p", "mid", "mid"]),
                "xm2": (NFET, ["vbat", "gate_n", "mid", "mid"])}
    for name, (model, nodes) in expected.items():
        device = named.get(name)
        if not check(f"{name} present", device is not None, "not in the netlist"):
            continue
        check(f"{name} model", device["model"] == model, device["model"])
        check(f"{name} nodes", device["nodes"] == nodes, " ".join(device["nodes"]))

    # check sizes and junctions on every MOS
    for device in [device for device in devices if "fet" in device["model"]]:
        params = device["params"]
        try:
            length = evaluate(params["l"], params)
            junctions = {key: evaluate(params[key], params) for key in ("ad", "as", "pd", "ps")}
        except (KeyError, NetlistError) as error:
            check(f"{device['name']} sizes", False, f"missing or unreadable {error}")
            continue
        if "pfet" in device["model"]:
            check(f"{device['name']} L >= 0.35", length >= 0.35, f"L = {length}")
        zero = [key for key, value in junctions.items() if not value > 0]
        values = " ".join(f"{key}={value:.4g}" for key, value in junctions.items())
        check(f"{device['name']} junctions non-zero", not zero, values)

    # check that no ideal element remains in the drawn core
    ideal = [device["name"] for device in devices if device["name"][0] in "cd"]
    check("no ideal capacitor or diode in the core", not ideal, " ".join(ideal))
    check("no model card in the core", not core.get("models"), " ".join(core.get("models", [])))

    # check the well junction cards of the top level
    check_wells(WELLS_PATH)

    # trace each gate feed from the gate to the divider
    for gate, tap in (("gate_n", "tapn"), ("gate_p", "tapp")):
        try:
            chain, end = feed_chain(devices, gate)
            lengths = [evaluate(section["params"]["l"], section["params"]) for section in chain]
        except (KeyError, NetlistError) as error:
            check(f"{gate} feed", False, str(error))
            continue
        print(f"  {gate} feed: {len(chain)} sections to {end}, L = {lengths}")
        check(f"{gate} feed has {SECTIONS + 1} sections", len(chain) == SECTIONS + 1,
              f"{len(chain)} sections")
        gate_end = lengths[:SECTIONS]
        check(f"{gate} feed starts with {SECTIONS} sections of {SECTION_UM:g} um",
              len(gate_end) == SECTIONS and all(abs(value - SECTION_UM) < 1e-9 for value in gate_end),
              f"gate-end lengths {gate_end}")
        check(f"{gate} feed ends at {tap}", end == tap, f"ends at {end}")

    return finish()


def finish():
    print(f"{results['passed']} passed, {results['failed']} failed")
    return 1 if results["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
