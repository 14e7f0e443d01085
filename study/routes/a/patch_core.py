#!/usr/bin/env python3
"""Route A core with series varactors"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
SOURCE = ROOT / "build" / "extracted" / "rectifier_core.spice"
TARGET = ROOT / "build" / "routes" / "a" / "rectifier_core_a.spice"

HEADER = ".subckt rectifier_core rf grf gate_p gate_n mid vbat vbias vss"
FOOTER = ".ends rectifier_core"

# Side: gate net, middle net, control pin, new DC-block side (um), varactor width (um)
# Each DC block is doubled and its varactor sized to about the same capacitance
# at its idle bias, so the series pair equals the drawn CBN or CBP at idle.
SIDES = {
    "n": ("gate_n", "block_n", "ctl_n", 25.55, 60, 18),
    "p": ("gate_p", "block_p", "ctl_p", 39.66, 140, 28),
}
VARACTOR_L = 8
BIAS_L = 17.5


def patch(text):
    """Return the extracted core with each DC block moved onto its middle node."""
    if text.count(HEADER) != 1 or text.count(FOOTER) != 1:
        raise SystemExit(f"patch core: {SOURCE} lacks the rectifier_core header or footer")
    text = text.replace(HEADER, ".subckt rectifier_core_a rf grf gate_p gate_n mid vbat vbias vss ctl_n ctl_p")
    text = text.replace(FOOTER, ".ends rectifier_core_a")

    added = ["* Route A varactors, middle nodes and their bias"]
    for side, (gate, middle, control, block, width, drawn) in SIDES.items():
        # Move the MIM and its plate-to-plate fringe onto the middle node
        mim = re.compile(rf"^(X\d+) {gate} grf (sky130_fd_pr__cap_mim_m3_1) l={drawn} w={drawn}$", re.M)
        found = mim.findall(text)
        if len(found) != 1:
            raise SystemExit(f"patch core: {len(found)} MIM instances from {gate} to grf at {drawn} um, not one")
        text = mim.sub(rf"\1 {gate} {middle} \2 l={block} w={block}", text)
        fringe = re.compile(rf"^(Cw\d+) {gate} grf (\S+)$", re.M)
        if len(fringe.findall(text)) != 1:
            raise SystemExit(f"patch core: no single extracted capacitor from {gate} to grf")
        text = fringe.sub(rf"\1 {gate} {middle} \2", text)

        # Add the varactor, its bias resistor and its isolated p-well
        area = (width + 2) * (VARACTOR_L + 2)
        perimeter = 2 * (width + VARACTOR_L + 4)
        added += [
            f"xvaractor_{side} grf {middle} grf grf sky130_fd_pr__nfet_g5v0d10v5 w={width} l={VARACTOR_L} nf=1"
            f" ad={width * 0.6:g} as={width * 0.6:g} pd={2 * width + 1.2:g} ps={2 * width + 1.2:g}",
            f"xbias_{side} {control} {middle} vss sky130_fd_pr__res_high_po_0p35 l={BIAS_L}",
            f"dwell_{side} grf vbat jvaractor_well area={area:g} pj={perimeter:g}",
        ]
    added.append(".model jvaractor_well d level=1 is=1.4693e-17 jsw=7.41e-18 n=1.0791 cjo=0")
    return text.replace(".ends rectifier_core_a", "\n".join(added) + "\n.ends rectifier_core_a")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", type=Path, default=SOURCE)
    parser.add_argument("--out", type=Path, default=TARGET)
    arguments = parser.parse_args()

    if not arguments.source.is_file():
        sys.exit(f"patch core: {arguments.source} is missing, run signoff extract first")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(patch(arguments.source.read_text()))
    print(f"patch core: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
