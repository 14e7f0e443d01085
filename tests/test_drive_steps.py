#!/usr/bin/env python3
"""Drive step reader tests"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import drive_steps

CASES = ROOT / "tests" / "cases" / "drive"


class Wiring(unittest.TestCase):
    def test_known_sum(self):
        pairs = drive_steps.wiring(CASES / "wiring.spice")
        self.assertAlmostEqual(pairs[("mid", "rf")], 140e-15, delta=1e-18)
        self.assertAlmostEqual(pairs[("gate_p", "vss")], 2.5e-15, delta=1e-18)
        self.assertEqual(len(pairs), 2)

    def test_garbled_fails(self):
        with self.assertRaises(SystemExit):
            drive_steps.wiring(CASES / "garbled.spice")

    def test_missing_fails(self):
        with self.assertRaises(FileNotFoundError):
            drive_steps.wiring(CASES / "absent.spice")


class Core(unittest.TestCase):
    def test_sizes_enter_the_netlist(self):
        if not (ROOT / "build/rectifier_core.spice").exists():
            self.fail("build/rectifier_core.spice is missing; run make netlist first")
        step = dict(drive_steps.BEFORE)
        text = drive_steps.core(step, {("mid", "rf"): 1e-13})
        self.assertRegex(text, r"XM1 .*L=0.35 W=360 nf=36")
        self.assertRegex(text, r"XRB .*L=200\b")
        self.assertIn("cwire_0 mid rf 1e-13", text)
        self.assertTrue(text.rstrip().endswith(".ends") or ".ends" in text)


if __name__ == "__main__":
    print("drive step reader tests", flush=True)
    unittest.main(verbosity=2)
