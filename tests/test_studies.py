#!/usr/bin/env python3
"""Study arithmetic tests"""

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))
sys.path.insert(0, str(ROOT / "study" / "limiter"))

import loss_split  # noqa: E402
import setpoint  # noqa: E402
import sweep  # noqa: E402
import weak_rf  # noqa: E402
from energy_balance import BalanceError  # noqa: E402


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


class SensitivityTest(Folder):

    POINTS = [(-20, -0.5), (-15, -1.9), (-10, -5.3), (-9, -3.8), (-8, 0.4), (-7.5, 6.4), (0, 398)]

    def test_edge_and_worst(self):
        edge = sweep.sensitivity(self.POINTS)
        self.assertEqual(edge, -8)
        self.assertEqual(sweep.weak_drain(self.POINTS, edge), (-5.3, -10))

    def test_order_does_not_matter(self):
        for points in (self.POINTS, self.POINTS[::-1]):
            self.assertEqual(sweep.weak_drain(points, -8), (-5.3, -10))
        swapped = [(-20, -5.3), (-10, -0.5), (-8, 1.0)]
        self.assertEqual(sweep.weak_drain(swapped, -8), (-5.3, -20))
        self.assertEqual(sweep.weak_drain(swapped[::-1], -8), (-5.3, -20))

    def test_charging_island_below_the_edge(self):
        # A lone positive point below a discharging one is not the sensitivity
        points = [(-12.5, 0.01), (-10, -0.3), (-9, 2.0), (-8, 5.0)]
        self.assertEqual(sweep.sensitivity(points), -9)
        self.assertEqual(sweep.weak_drain(points, -9), (-0.3, -10))

    def test_point_without_figure(self):
        points = [(-10, -1.0), (-9, math.nan), (-8, 3.0)]
        self.assertEqual(sweep.sensitivity(points), -8)
        self.assertEqual(sweep.weak_drain(points, -8), (-1.0, -10))
        self.assertIsNone(sweep.sensitivity([(-8, 3.0), (-7, math.nan)]))
        self.assertIsNone(sweep.weak_drain([(-9, math.nan)], -8))

    def test_garbled_log(self):
        log = self.write("run.log", "pce_pct = 5.1\nicell_ua = 4.2.1\n")
        with self.assertRaisesRegex(sweep.SweepError, "garbled figure line: icell_ua = 4.2.1"):
            sweep.read_figures(log)

    def test_garbled_power_list(self):
        with self.assertRaisesRegex(sweep.SweepError, "not a list of numbers"):
            sweep.parse_powers("-20,-17.5,x")

    def test_missing_step_list(self):
        with self.assertRaisesRegex(sweep.SweepError, "steps.txt is missing"):
            sweep.read_steps(str(self.folder))


class SetPointTest(unittest.TestCase):

    def test_bracket_and_interpolate(self):
        samples = {100.0: 1.80, 200.0: 1.90, 400.0: 2.10, 800.0: 2.30}
        self.assertEqual(setpoint.bracket(samples), (200.0, 400.0))
        # 1.93 V lies 15% of the way from 1.90 to 2.10 V in log(ohms)
        self.assertAlmostEqual(setpoint.interpolate(200.0, 400.0, samples), 200 * 2 ** 0.15)

    def test_bracket_skips_missing_figures(self):
        samples = {100.0: 1.80, 200.0: math.nan, 400.0: 2.10}
        self.assertEqual(setpoint.bracket(samples), (100.0, 400.0))
        self.assertIsNone(setpoint.bracket({100.0: 2.0, 200.0: 2.1}))

    def test_next_probe_both_ways(self):
        self.assertEqual(setpoint.next_probe({100.0: 2.0, 200.0: 2.1}), 50.0)
        self.assertEqual(setpoint.next_probe({200.0: 1.8, 100.0: 1.7}), 400.0)
        self.assertIsNone(setpoint.next_probe({10.0: 2.0}))
        self.assertIsNone(setpoint.next_probe({100.0: math.nan}))


class ChargeThresholdTest(Folder):

    # Net charge in uA, flat below the threshold and steep above it
    CHARGE = {100.0: -0.2, 200.0: -0.1, 400.0: 0.3, 800.0: 250.0}

    def test_known_crossing(self):
        self.assertEqual(setpoint.bracket(self.CHARGE, 0.0), (200.0, 400.0))
        # Zero lies a quarter of the way from -0.1 to 0.3 uA in log(ohms)
        self.assertAlmostEqual(setpoint.interpolate(200.0, 400.0, self.CHARGE, 0.0), 200 * 2 ** 0.25)
        self.assertAlmostEqual(setpoint.interpolate(400.0, 200.0, self.CHARGE, 0.0), 200 * 2 ** 0.25)

    def test_least_share(self):
        # 0.1 uA of a 250 uA step would land beside 400 ohm
        samples = {400.0: -0.1, 800.0: 249.9}
        self.assertAlmostEqual(setpoint.interpolate(400.0, 800.0, samples, 0.0, 0.25), 400 * 2 ** 0.25)
        falling = {400.0: 249.9, 800.0: -0.1}
        self.assertAlmostEqual(setpoint.interpolate(400.0, 800.0, falling, 0.0, 0.25), 400 * 2 ** 0.75)

    def test_both_orders(self):
        backwards = dict(reversed(list(self.CHARGE.items())))
        self.assertEqual(setpoint.bracket(backwards, 0.0), (200.0, 400.0))
        falling = {ohms: -charge for ohms, charge in self.CHARGE.items()}
        self.assertEqual(setpoint.bracket(falling, 0.0), (200.0, 400.0))
        self.assertAlmostEqual(setpoint.interpolate(200.0, 400.0, falling, 0.0), 200 * 2 ** 0.25)
        self.assertEqual(setpoint.next_probe({100.0: -1.0, 200.0: -0.5}, 0.0, rising=False), 50.0)
        self.assertEqual(setpoint.next_probe({100.0: 1.0, 200.0: 0.5}, 0.0, rising=False), 400.0)

    def test_missing_figure_skipped(self):
        samples = {100.0: -0.2, 200.0: math.nan, 400.0: 3.0}
        self.assertEqual(setpoint.bracket(samples, 0.0), (100.0, 400.0))

    def test_no_bracket(self):
        self.assertIsNone(setpoint.bracket({100.0: -0.2, 200.0: -0.1}, 0.0))
        self.assertIsNone(setpoint.bracket({100.0: 0.4, 200.0: math.nan}, 0.0))
        self.assertEqual(setpoint.next_probe({12.5: 0.4, 25.0: 3.0}, 0.0), 10.0)
        self.assertIsNone(setpoint.next_probe({10.0: 0.4, 25.0: 3.0}, 0.0))
        self.assertEqual(setpoint.next_probe({6400.0: -0.2}, 0.0), 10000.0)
        self.assertIsNone(setpoint.next_probe({10000.0: -0.2}, 0.0))
        words = ("charges at {:.1f} ohm", "drains up to {:.1f} ohm", "no charge")
        self.assertEqual(setpoint.unbracketed({10.0: 0.4, 25.0: 3.0}, 0.0, words), "charges at 10.0 ohm")
        self.assertEqual(setpoint.unbracketed({100.0: -0.3, 10000.0: -0.2}, 0.0, words), "drains up to 10000.0 ohm")
        self.assertEqual(setpoint.unbracketed({100.0: math.nan}, 0.0, words), "no charge")

    def test_samples_from_runs(self):
        runs = {100.0: {"icell_ua": -0.2, "stress_v": 1.8}, 200.0: {"icell_ua": 5.0, "stress_v": 2.0}}
        self.assertEqual(setpoint.samples_of(runs, "icell_ua"), {100.0: -0.2, 200.0: 5.0})
        with self.assertRaisesRegex(setpoint.SetPointError, "200.0 ohm: stress_v is missing"):
            setpoint.samples_of({**runs, 200.0: {"icell_ua": 5.0}}, "stress_v")
        with self.assertRaisesRegex(setpoint.SetPointError, "icell_ua is '5.0.1', not a number"):
            setpoint.samples_of({100.0: {"icell_ua": "5.0.1"}}, "icell_ua")

    def test_garbled_and_missing_log(self):
        log = self.write("run.log", "stress_v = 1.93\nicell_ua = -0.2x\n")
        with self.assertRaisesRegex(setpoint.SetPointError, "'-0.2x' is no number"):
            setpoint.log_figures(log, setpoint.SetPointError)
        with self.assertRaisesRegex(setpoint.SetPointError, "is missing"):
            setpoint.log_figures(self.folder / "none.log", setpoint.SetPointError)


class EstimateTest(Folder):

    def test_multiplier(self):
        self.assertEqual(weak_rf.multiplier(0, 0), 1)
        # I0(1) and I0(2), with each swing one and two nVt
        self.assertAlmostEqual(weak_rf.multiplier(0.039, 0.078), math.sqrt(1.2660658777520082 * 2.2795853023360673))
        self.assertAlmostEqual(weak_rf.multiplier(-0.039, 0.078), weak_rf.multiplier(0.078, 0.039))

    def test_estimate(self):
        # 191 nA of stack and 127 nA of bias, no swing: the RF-off drain, drawn from the cell
        self.assertAlmostEqual(weak_rf.estimate(318, 127, 0, 0), -0.318)
        self.assertLess(weak_rf.estimate(318, 127, 0.1, 0.1), -0.318)
        with self.assertRaisesRegex(weak_rf.EstimateError, "not above the bias"):
            weak_rf.estimate(100, 127, 0, 0)
        with self.assertRaisesRegex(weak_rf.EstimateError, "no figure"):
            weak_rf.multiplier(math.nan, 0)

    def test_idle_table(self):
        good = self.write("idle.csv", "# made up\ncorner,vdd,drain_na,bias_na,run\nff_hot,1.5,318.3,127.2,x\n")
        self.assertEqual(weak_rf.read_idle(good), {("ff_hot", 1.5): (318.3, 127.2)})
        bad = self.write("bad.csv", "corner,vdd,drain_na,bias_na,run\nff_hot,1.5,31x,127.2,x\n")
        with self.assertRaisesRegex(weak_rf.EstimateError, "has a row without"):
            weak_rf.read_idle(bad)
        with self.assertRaisesRegex(weak_rf.EstimateError, "cannot read"):
            weak_rf.read_idle(self.folder / "absent.csv")


class ModelSplitTest(Folder):

    LOG = "".join(f"loss_{name}_pts = {value}\n" for name, value in
                  zip(loss_split.MODEL_LOSSES, (2.7, 0.4, 5.7, 2.1, 5.2, 29.0, 0.05, 0.02))) \
        + "pce_model_pct = 56.9\ns11_model_db = -15.6\n"

    def test_split_and_comparison(self):
        shares = loss_split.model_split(self.write("command.log", self.LOG))
        self.assertEqual(shares["conduction"], 29.0)
        self.assertAlmostEqual(loss_split.total(shares, ("gate_path", "-l2")), 3.1)
        self.assertAlmostEqual(loss_split.total(shares, ("reflection", "harmonics")), 3.1)

    def test_missing_share(self):
        log = self.write("command.log", self.LOG.replace("loss_l1_pts = 5.7\n", ""))
        with self.assertRaisesRegex(BalanceError, "prints no loss_l1_pts"):
            loss_split.model_split(log)

    def test_garbled_share(self):
        log = self.write("command.log", self.LOG.replace("= 29.0", "= 29,0"))
        with self.assertRaisesRegex(BalanceError, "line 6: '29,0' is no number"):
            loss_split.model_split(log)


if __name__ == "__main__":
    unittest.main(verbosity=2)
