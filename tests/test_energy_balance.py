#!/usr/bin/env python3
"""Energy balance tests"""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import energy_balance  # noqa: E402
from energy_balance import BalanceError  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = CASES / "balance" / "known.sp"
SCHEMATIC = CASES / "balance" / "known_schematic.spice"
F0 = 915e6
VDD = 1.2


def known_split():
    """Shares of the linear case in points, by nodal analysis at the carrier and at DC."""
    omega = 2 * math.pi * F0
    emf = math.sqrt(0.4)
    nodes = ["port", "n1", "rf", "n2", "grf", "mid", "inner", "gate_p", "gate_n",
             "feed_n_1", "feed_n_2", "feed_p_1", "feed_p_2", "tapn", "tapp"]
    index = {name: number for number, name in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def stamp(a, b, admittance):
        for node, other in ((a, b), (b, a)):
            if node in index:
                y[index[node], index[node]] += admittance
                if other in index:
                    y[index[node], index[other]] -= admittance

    def inductor(value):
        return 1 / (1j * omega * value)

    def capacitor(value):
        return 1j * omega * value

    # Every ground, vbat and vbias are AC ground
    resistors = {
        "l1": [("n1", "rf", 5)], "l2": [("n2", "grf", 20)],
        "m1": [("gnd", "mid", 150)], "m2": [("gnd", "inner", 250)],
        "sections": [("gate_n", "feed_n_1", 100), ("feed_n_1", "feed_n_2", 100),
                     ("gate_p", "feed_p_1", 100), ("feed_p_1", "feed_p_2", 100)],
        "feeds": [("feed_n_2", "tapn", 500), ("feed_p_2", "tapp", 800), ("tapn", "gnd", 10e3),
                  ("tapp", "tapn", 1e3), ("gnd", "tapp", 10e3)],
    }
    for parts in resistors.values():
        for a, b, value in parts:
            stamp(a, b, 1 / value)
    stamp("port", "gnd", 1 / 50)
    stamp("port", "n1", inductor(2e-9))
    stamp("rf", "n2", inductor(3e-9))
    for a, b, value in (("rf", "gnd", 0.5e-12), ("rf", "gnd", 0.2e-12), ("grf", "gnd", 0.2e-12),
                        ("mid", "rf", 20e-12), ("inner", "mid", 20e-12), ("gate_p", "grf", 5e-12),
                        ("gate_n", "grf", 5e-12), ("tapn", "gnd", 20e-12), ("tapp", "gnd", 20e-12),
                        ("gate_n", "gnd", 0.1e-12), ("mid", "gnd", 0.1e-12)):
        stamp(a, b, capacitor(value))
    drive = np.zeros(len(nodes), dtype=complex)
    drive[index["port"]] = emf / 50
    voltage = dict(zip(nodes, np.linalg.solve(y, drive)))
    voltage["gnd"] = 0

    available = emf ** 2 / 400
    port = voltage["port"]
    shares = {key: 0.0 for key, _ in energy_balance.GROUPS}
    shares["reflection"] = available - 0.5 * np.real(port * np.conj((emf - port) / 50))
    for key, parts in resistors.items():
        shares[key] += sum(0.5 * abs(voltage[a] - voltage[b]) ** 2 / value for a, b, value in parts)

    # Add the divider current that the cell feeds
    divider = VDD / 21e3
    shares["feeds"] += VDD * divider
    shares["cell"] = -VDD * divider
    return {key: 100 * value / available for key, value in shares.items()}


def run_case(deck, folder):
    """Run a case deck as the pce run and return its run folder."""
    run_folder = Path(folder) / "run"
    run_folder.mkdir(parents=True)
    shutil.copy(deck, run_folder / "run.sp")
    shutil.copy(ROOT / "bench" / "measure.inc", Path(folder) / "measure.inc")
    text = (run_folder / "run.sp").read_text().replace("../../../bench/measure.inc", "../measure.inc")
    (run_folder / "run.sp").write_text(text)
    (run_folder / ".spiceinit").write_text(energy_balance.SPICEINIT)
    with open(run_folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(run_folder)))
    return run_folder


class KnownSplitTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        print("running the linear case and its balance copy", flush=True)
        cls.run_folder = run_case(DECK, cls.folder)
        cls.result = energy_balance.run(cls.run_folder, SCHEMATIC, Path(cls.folder) / "balance")
        cls.expected = known_split()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_every_share(self):
        for key, label in energy_balance.GROUPS:
            with self.subTest(share=label):
                got, want = self.result["points"][key], self.expected[key]
                self.assertAlmostEqual(got, want, delta=max(0.02, 0.005 * abs(want)),
                                       msg=f"{label}: {got:.4f} points against {want:.4f}")

    def test_signs(self):
        points = self.result["points"]
        self.assertLess(points["cell"], -5)
        for key in ("reflection", "l1", "l2", "m1", "m2", "sections", "feeds"):
            self.assertGreater(points[key], 0.5, key)

    def test_closure(self):
        self.assertLess(abs(self.result["closure_pts"]), 0.05)
        self.assertAlmostEqual(self.result["copy_pct"], self.result["pce_pct"], delta=1e-3)

    def test_group_counts(self):
        counts = self.result["counts"]
        self.assertEqual((counts["m1"], counts["m2"], counts["sections"], counts["feeds"]), (1, 1, 4, 5))
        self.assertEqual((counts["mim"], counts["pads"], counts["parasitic"], counts["wells"]), (6, 2, 2, 2))

    def test_missed_closure_fails(self):
        shifted = dict(self.result, closure_pts=self.result["closure_pts"] + 0.6)
        with self.assertRaisesRegex(BalanceError, "misses the pce bench"):
            energy_balance.check(shifted, 0.5)
        shifted = dict(self.result, closure_pts=math.nan)
        with self.assertRaisesRegex(BalanceError, "misses the pce bench"):
            energy_balance.check(shifted, 0.5)


class InputTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_missing_run(self):
        with self.assertRaisesRegex(BalanceError, "holds no run.sp"):
            energy_balance.run(self.folder, SCHEMATIC, self.folder / "balance")

    def test_run_without_figure(self):
        (self.folder / "run.sp").write_text(DECK.read_text())
        (self.folder / "run.log").write_text("pce_pct = nan\n")
        with self.assertRaisesRegex(BalanceError, "printed no figure"):
            energy_balance.run(self.folder, SCHEMATIC, self.folder / "balance")

    def test_garbled_figure(self):
        (self.folder / "run.sp").write_text(DECK.read_text())
        (self.folder / "run.log").write_text("pce_pct = 5o.1\n")
        with self.assertRaisesRegex(BalanceError, "prints pce_pct as '5o.1'"):
            energy_balance.run(self.folder, SCHEMATIC, self.folder / "balance")

    def case(self, text):
        """A changed copy of the linear case, with the measurement where it expects it."""
        (self.folder / "bench").mkdir(exist_ok=True)
        shutil.copy(ROOT / "bench" / "measure.inc", self.folder / "bench" / "measure.inc")
        deck = self.folder / "tests" / "cases" / "balance" / "deck.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)
        return deck

    def test_element_without_group(self):
        deck = self.case(DECK.read_text().replace("cw1 mid vss 0.1p", "cw1 mid vss 0.1p\nrstray mid vss 1meg"))
        with self.assertRaisesRegex(BalanceError, r"no group for 1 element\(s\): xdut.xcore.rstray"):
            energy_balance.build(deck, SCHEMATIC, self.folder / "balance")

    def test_feed_shorter_than_sections(self):
        schematic = self.folder / "schematic.spice"
        schematic.write_text(SCHEMATIC.read_text().replace("feed_n_2 vss sky130_fd_pr__res_high_po_0p35 L=10",
                                                           "feed_n_2 vss sky130_fd_pr__res_high_po_0p35 L=15"))
        with self.assertRaisesRegex(BalanceError, "gate_n has 70 um where the sections hold 25 um"):
            energy_balance.build(DECK, schematic, self.folder / "balance")

    def test_schematic_without_sections(self):
        schematic = self.folder / "schematic.spice"
        schematic.write_text(SCHEMATIC.read_text().replace("_GATE_", "_END_"))
        with self.assertRaisesRegex(BalanceError, "no gate-end feed section"):
            energy_balance.build(DECK, schematic, self.folder / "balance")

    def test_two_tran_lines(self):
        deck = self.folder / "deck.sp"
        measure = (ROOT / "bench" / "measure.inc").read_text()
        deck.write_text(DECK.read_text().replace(".include ../../../bench/measure.inc", measure + "\n.control\ntran 1n 2n\n.endc"))
        with self.assertRaisesRegex(BalanceError, "2 tran lines"):
            energy_balance.build(deck, SCHEMATIC, self.folder / "balance")

    def test_truncated_raw(self):
        good = self.folder / "good.raw"
        header = "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n" \
                 "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
        values = np.array([[0, 1], [1, 2], [2, 3]], dtype="<f8")
        good.write_bytes(header.encode() + values.tobytes())
        names, table = energy_balance.read_raw(good)
        self.assertEqual(names, ["time", "v(a)"])
        self.assertEqual(table[2, 1], 3)
        cut = self.folder / "cut.raw"
        cut.write_bytes(good.read_bytes()[:-8])
        with self.assertRaisesRegex(BalanceError, "holds 40 bytes where 2 x 3 doubles need 48"):
            energy_balance.read_raw(cut)
        with self.assertRaisesRegex(BalanceError, "cannot read"):
            energy_balance.read_raw(self.folder / "absent.raw")


class WindowTest(unittest.TestCase):

    def test_sine_squared(self):
        time = np.linspace(0, 300e-9, 30001)
        wave = np.sin(2 * math.pi * 10e6 * time) ** 2
        weights = energy_balance.window_weights(time, 100e-9)
        self.assertAlmostEqual(float(np.dot(weights, wave)), 0.5, places=5)

    def test_ramp_clipped_inside_a_step(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        weights = energy_balance.window_weights(time, 1.5)
        # The mean of t over [1.5, 3] is 2.25
        self.assertAlmostEqual(float(np.dot(weights, time)), 2.25)
        self.assertAlmostEqual(float(weights.sum()), 1.0)

    def test_window_before_the_data(self):
        with self.assertRaisesRegex(BalanceError, "after the window opens"):
            energy_balance.window_weights(np.array([1.0, 2.0, 3.0]), 2.5)


if __name__ == "__main__":
    unittest.main(verbosity=2)
