#!/usr/bin/env python3
"""Harvester model arithmetic tests"""

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model import bench  # noqa: E402
from model.bench import build_model, power_label  # noqa: E402
from model.harvester import (F0, RS, SAMPLES, THETA, DeviceLaw, Harvester, ModelError, Network,  # noqa: E402
                             available_power, harmonic, loss_total, source_emf)

CASES = ROOT / "tests" / "cases"
HARMONICS = 3
OMEGA = 2 * math.pi * F0


def star_network(z_port, z_mid, y_rf=0.0, vdd=1.2, bias=0.0):
    """Port, rf and mid joined by two series branches, rf loaded by y_rf.

    The rows name z_port as L1 and z_mid as L2, so their losses read back
    as l1 and l2.
    """
    a, b = 1 / z_port, 1 / z_mid
    y = np.array([[a, -a, 0], [-a, a + b + y_rf, -b], [0, -b, b]], dtype=complex)
    coil_l1 = np.array([a, -a, 0])
    coil_l2 = np.array([0, b, -b])
    grf = np.array([0, 0, 1])
    gate = np.array([0, 0, 0])
    # Every branch is taken as the same at each harmonic
    return Network([y] * HARMONICS, [gate] * HARMONICS, [gate] * HARMONICS, [grf] * HARMONICS,
                   [coil_l1] * HARMONICS, [coil_l2] * HARMONICS, 0.6, 0.6, bias, vdd)


def law(function, gate=(-3.0, 3.0), mid=(-2.0, 3.0), points=501):
    """A device law that depends on mid alone."""
    gates = np.linspace(gate[0], gate[1], 5)
    mids = np.linspace(mid[0], mid[1], points)
    current = np.tile(function(mids), (gates.size, 1))
    return DeviceLaw(gates, mids, current)


class SourceTest(unittest.TestCase):

    def test_power_and_emf(self):
        self.assertAlmostEqual(available_power(0), 1e-3)
        self.assertAlmostEqual(available_power(-10), 1e-4)
        # Vs^2 / 400 is the available power behind 50 ohm
        self.assertAlmostEqual(source_emf(1e-3), math.sqrt(0.4))

    def test_harmonic_amplitude_and_phase(self):
        cosine = harmonic(2 * np.cos(THETA))
        self.assertAlmostEqual(cosine.real, 2, places=9)
        self.assertAlmostEqual(cosine.imag, 0, places=9)
        sine = harmonic(0.5 * np.sin(THETA))
        self.assertAlmostEqual(sine.real, 0, places=9)
        self.assertAlmostEqual(sine.imag, -0.5, places=9)
        self.assertAlmostEqual(abs(harmonic(np.ones(SAMPLES))), 0, places=9)
        second = harmonic(np.cos(2 * THETA) + 3 * np.cos(THETA), 2)
        self.assertAlmostEqual(second.real, 1, places=9)
        self.assertAlmostEqual(abs(harmonic(np.cos(2 * THETA))), 0, places=9)

    def test_power_label(self):
        self.assertEqual(power_label(-7.5), "m7p5dbm")
        self.assertEqual(power_label(5.0), "p5dbm")
        self.assertEqual(power_label(0.0), "p0dbm")


class DeviceLawTest(unittest.TestCase):

    def test_grid_points_and_between(self):
        gates = np.array([0.0, 1.0])
        mids = np.array([0.0, 0.1, 0.2])
        current = np.array([[1e-9, 1e-6, 1e-3], [2e-9, 2e-6, 2e-3]])
        device = DeviceLaw(gates, mids, current)
        self.assertAlmostEqual(device(1.0, 0.1) / 2e-6, 1, places=9)
        self.assertAlmostEqual(device(0.0, 0.2) / 1e-3, 1, places=9)
        # Halfway in mid on an exponential reads the geometric mean
        self.assertAlmostEqual(device(0.0, 0.15) / math.sqrt(1e-6 * 1e-3), 1, delta=0.01)
        # The gate and mid axes are not swapped, and gate steps read
        # geometrically too
        self.assertAlmostEqual(device(0.5, 0.0) / math.sqrt(2e-18), 1, delta=0.01)

    def test_sign_kept(self):
        device = DeviceLaw(np.array([0.0, 1.0]), np.array([-1.0, 1.0]), np.array([[-1e-3, 1e-3], [-2e-3, 2e-3]]))
        self.assertLess(device(0.0, -1.0), 0)
        self.assertGreater(device(1.0, 1.0), 0)

    def test_outside_fails(self):
        device = DeviceLaw(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.ones((2, 2)))
        with self.assertRaises(ModelError):
            device(1.5, 0.5)
        with self.assertRaises(ModelError):
            device(0.5, -0.1)

    def test_shape_fails(self):
        with self.assertRaises(ModelError):
            DeviceLaw(np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0]), np.ones((3, 2)))


class LossSplitTest(unittest.TestCase):

    def test_resistive_split(self):
        # 50 ohm source into 10 + 10 + 30 ohm: matched, so no reflection
        # 10 ohm in each branch takes a fifth, and the 30 ohm M1 resistor
        # takes the rest, half of it forward (mid below vss) and half reverse
        network = star_network(10.0, 10.0)
        harvester = Harvester(network, law(lambda v: -v / 30.0), law(lambda v: 0 * v))
        report = harvester.sweep([0.0])[0.0]
        self.assertLess(report["s11_db"], -60)
        self.assertAlmostEqual(report["reflection_pts"], 0, places=4)
        self.assertAlmostEqual(report["l1_pts"], 20, delta=0.01)
        self.assertAlmostEqual(report["l2_pts"], 20, delta=0.01)
        self.assertAlmostEqual(report["gate_path_pts"], 20, delta=0.01)
        self.assertAlmostEqual(report["conduction_pts"], 30, delta=0.05)
        self.assertAlmostEqual(report["reverse_pts"], 30, delta=0.05)
        self.assertAlmostEqual(report["pce_pct"], 0, places=6)
        self.assertAlmostEqual(loss_total(report), 100, places=6)
        self.assertAlmostEqual(report["matching_pts"], 40, delta=0.03)

    def test_reflection_of_a_mismatch(self):
        # 150 ohm in all reflects |(150 - 50) / 200|^2 = 25 points
        network = star_network(10.0, 10.0)
        harvester = Harvester(network, law(lambda v: -v / 130.0), law(lambda v: 0 * v))
        report = harvester.sweep([-5.0])[-5.0]
        self.assertAlmostEqual(report["reflection_pts"], 25, delta=0.05)
        self.assertAlmostEqual(report["s11_db"], 20 * math.log10(0.5), delta=0.01)
        self.assertAlmostEqual(loss_total(report), 100, places=6)

    def test_lossless_match(self):
        # An ideal L-match from 50 ohm up to a 400 ohm M1 resistor behind
        # a 1 ohm reactance
        load = 400.0
        admittance = 1 / (load + 1j)
        total = math.sqrt(admittance.real / RS - admittance.real ** 2)
        shunt = 1j * (total - admittance.imag)
        series = -1j * (1 / (admittance.real + 1j * total)).imag
        network = star_network(series, 1j, y_rf=shunt)
        harvester = Harvester(network, law(lambda v: -v / load), law(lambda v: 0 * v))
        report = harvester.sweep([0.0])[0.0]
        self.assertAlmostEqual(report["reflection_pts"], 0, places=3)
        self.assertAlmostEqual(report["l1_pts"], 0, places=6)
        self.assertAlmostEqual(report["gate_path_pts"], 0, places=3)
        self.assertAlmostEqual(report["conduction_pts"] + report["reverse_pts"], 100, delta=0.01)
        # Passive gain: the full milliwatt in 400 ohm needs 0.894 V at mid
        self.assertAlmostEqual(report["mid_v"], math.sqrt(2 * load * 1e-3), delta=0.002)

    def test_no_reverse_current(self):
        # Ideal rectifier laws with no reverse current, 100 ohm on each side
        network = star_network(5.0, 5.0, vdd=0.5)
        m1 = law(lambda v: np.maximum(-v, 0) / 100.0)
        m2 = law(lambda v: np.maximum(v - 0.5, 0) / 100.0)
        harvester = Harvester(network, m1, m2)
        report = harvester.sweep([5.0])[5.0]
        self.assertEqual(report["reverse_pts"], 0)
        self.assertGreater(report["pce_pct"], 1)
        self.assertGreater(report["conduction_pts"], 1)
        self.assertAlmostEqual(loss_total(report), 100, places=6)
        # Charge balance: the cell takes what vss gives
        self.assertAlmostEqual(report["icell_ua"] * 1e-6 * 0.5, report["pce_pct"] / 100 * available_power(5.0))

    def test_bias_counts_against_the_cell(self):
        network = star_network(5.0, 5.0, vdd=0.5, bias=1e-6)
        m1 = law(lambda v: np.maximum(-v, 0) / 100.0)
        m2 = law(lambda v: np.maximum(v - 0.5, 0) / 100.0)
        report = Harvester(network, m1, m2).sweep([0.0])[0.0]
        self.assertAlmostEqual(report["bias_pts"], 100 * 0.5e-6 / 1e-3)
        self.assertAlmostEqual(loss_total(report), 100, places=6)


class BlockResultTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        for name in ("m1_iv.txt", "m2_iv.txt", "network_ac.log"):
            shutil.copy(CASES / ("model_" + name), self.folder / name)

    def test_good_blocks(self):
        harvester = build_model(str(self.folder), 1.2)
        self.assertAlmostEqual(harvester.network.gate_n_dc, 0.609231)
        self.assertAlmostEqual(harvester.network.bias, 8.45096e-08)
        # A 1 V drive at port alone draws -i(vport) into the port
        self.assertAlmostEqual(harvester.network.y[0][0, 0], complex(0.000112176, -0.0056076))
        # The third harmonic is its own response
        self.assertNotAlmostEqual(harvester.network.y[2][0, 0], harvester.network.y[0][0, 0])
        self.assertAlmostEqual(harvester.m1(2.8, -0.8), 1.105e-3, delta=1e-6)

    def test_missing_table(self):
        (self.folder / "m2_iv.txt").unlink()
        with self.assertRaisesRegex(blocks.BlockError, "missing"):
            build_model(str(self.folder), 1.2)

    def test_garbled_table(self):
        path = self.folder / "m1_iv.txt"
        lines = path.read_text().splitlines()
        lines[7] = lines[7].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(blocks.BlockError, "not numeric"):
            build_model(str(self.folder), 1.2)

    def test_short_table(self):
        path = self.folder / "m1_iv.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:-1]) + "\n")
        with self.assertRaisesRegex(blocks.BlockError, "not a full grid"):
            build_model(str(self.folder), 1.2)

    def test_wrong_column(self):
        path = self.folder / "m2_iv.txt"
        path.write_text(path.read_text().replace("i(vcell)", "i(vmid)", 1))
        with self.assertRaisesRegex(blocks.BlockError, "columns"):
            build_model(str(self.folder), 1.2)

    def test_missing_response(self):
        path = self.folder / "network_ac.log"
        lines = [line for line in path.read_text().splitlines() if not line.startswith("ac mid 0 i_l2")]
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(blocks.BlockError, "lacks i_l2"):
            build_model(str(self.folder), 1.2)

    def test_garbled_response(self):
        path = self.folder / "network_ac.log"
        path.write_text(path.read_text().replace("ac rf 0 i_rf = ", "ac rf 0 i_rf = x", 1))
        with self.assertRaisesRegex(blocks.BlockError, "cannot read"):
            build_model(str(self.folder), 1.2)

    def test_missing_operating_point(self):
        path = self.folder / "network_ac.log"
        lines = [line for line in path.read_text().splitlines() if not line.startswith("op gate_p")]
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(blocks.BlockError, "operating point of gate_p"):
            build_model(str(self.folder), 1.2)


class BenchTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_transient_deck(self):
        netlist = self.folder / "cells.spice"
        netlist.write_text(".subckt rectifier_core a\n.ends\n.subckt lmatch a\n.ends\n.subckt coil a b\n.ends\n")
        header = self.folder / "header.spice"
        header.write_text(".temp 27\n")
        deck = Path(bench.transient_deck(str(self.folder), str(header), str(netlist), 1.5, -7.5))
        lines = deck.read_text().splitlines()
        includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
        # The kit and cell copies go, the top level and measurement stay
        self.assertFalse(any(line.lower().startswith(".lib") for line in lines))
        self.assertEqual(includes[:2], [str(header), str(netlist)])
        self.assertTrue(any(path.endswith("spice/harvester.spice") for path in includes))
        self.assertTrue(any(path.endswith("bench/measure.inc") for path in includes))
        self.assertFalse(any(path.endswith(("coil.spice", "lmatch.spice", "rectifier_core.spice")) for path in includes))
        # The run's own point comes last, so it wins over the deck's defaults
        self.assertEqual(lines[-3:], [".param vdd=1.5", ".param pin_dbm=-7.5", ".end"])

    def test_missing_environment_fails(self):
        saved = {name: value for name, value in bench.os.environ.items() if name.startswith("SIGNOFF_")}
        for name in saved:
            del bench.os.environ[name]
        self.addCleanup(bench.os.environ.update, saved)
        argv = sys.argv
        sys.argv = ["bench.py"]
        self.addCleanup(setattr, sys, "argv", argv)
        self.assertEqual(bench.main(), 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
