#!/usr/bin/env python3
"""Study run reader tests"""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

import math  # noqa: E402

from runs import RunError, log_figures, read_log, read_point, read_runs, read_values, verdicts  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "runs_known"
TT = "tt_pin_dbm_0.0_vdd_1.2"
SLOW = "ss_cold_pin_dbm_5.0_vdd_1.5"
WEAK = "ss_cold_pin_dbm_-8.0_vdd_1.2"


class KnownRuns(unittest.TestCase):
    def setUp(self):
        self.runs = {run["folder"].name: run for run in read_runs(KNOWN, "pce")}

    def test_points(self):
        self.assertEqual(sorted(self.runs), sorted([TT, SLOW, WEAK]))
        self.assertEqual(self.runs[SLOW]["corner"], "ss_cold")
        self.assertEqual(self.runs[SLOW]["point"], {"pin_dbm": 5.0, "vdd": 1.5})
        self.assertEqual(self.runs[WEAK]["point"], {"pin_dbm": -8.0, "vdd": 1.2})

    def test_row_figures(self):
        # Read the figures that rows use from values.csv
        slow = self.runs[SLOW]["figures"]
        self.assertEqual(slow["pce_pct"], 49.8123)
        self.assertEqual(slow["icell_ua"], 1051.24)
        self.assertEqual(slow["s11_db"], -6.2501)
        self.assertEqual(slow["stress_v"], 2.63881)
        self.assertEqual(self.runs[TT]["figures"]["icell_ua"], 477.923)

    def test_bench_figures(self):
        # Read the pairs, bias and drift from the bench's own lines
        slow = self.runs[SLOW]["figures"]
        self.assertEqual(slow["m2_gate_vbat_v"], 2.63881)
        self.assertEqual(slow["m1_gate_vss_v"], 2.41027)
        self.assertEqual(slow["bias_na"], 118.442)
        self.assertEqual(slow["drift_pct"], 0.0118)
        self.assertEqual(self.runs[TT]["figures"]["gate_p_offset_mv"], -0.123253)

    def test_unsettled(self):
        weak = self.runs[WEAK]["figures"]
        self.assertIsNone(weak["pce_pct"])
        self.assertIsNone(weak["drift_pct"])

    def test_verdicts(self):
        found = verdicts(KNOWN)
        self.assertEqual(found["pce_0dbm"]["status"], "not measured")
        self.assertEqual(found["stress_5dbm"]["status"], "not measured")
        self.assertEqual(found["charge"]["status"], "not measured")

    def test_worst_in_both_orders(self):
        # Put a met and a missed point in both orders
        lines = (KNOWN / "spec" / "values.csv").read_text().splitlines()
        header, rows = lines[0], [line for line in lines[1:] if line.startswith("s11_0dbm_typical") and "nan" not in line]
        for order in (rows, rows[::-1]):
            with tempfile.TemporaryDirectory() as folder:
                (Path(folder) / "spec").mkdir()
                (Path(folder) / "spec" / "values.csv").write_text("\n".join([header] + order) + "\n")
                found = verdicts(folder)["s11_0dbm_typical"]
                self.assertEqual(found["status"], "missed")
                self.assertIn("-6.2501", found["text"])


class LogFigures(unittest.TestCase):
    class StudyError(Exception):
        pass

    def test_known_figures(self):
        figures = log_figures(KNOWN / "spec" / "pce" / SLOW / "run.log")
        self.assertEqual(figures["m2_gate_vbat_v"], 2.63881)
        self.assertEqual(figures["bias_na"], 118.442)

    def test_nan_kept(self):
        figures = log_figures(KNOWN / "spec" / "pce" / WEAK / "run.log")
        self.assertTrue(math.isnan(figures["pce_pct"]))

    def test_garbled_raises_the_study_error(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("pce_pct = 5x1\n")
            with self.assertRaisesRegex(self.StudyError, "5x1"):
                log_figures(log, self.StudyError)

    def test_missing_raises_the_study_error(self):
        with self.assertRaisesRegex(self.StudyError, "is missing"):
            log_figures(Path("absent") / "run.log", self.StudyError)


class BrokenRuns(unittest.TestCase):
    def copy(self, folder):
        target = Path(folder) / "runs"
        shutil.copytree(KNOWN, target)
        return target

    def test_missing_values(self):
        with self.assertRaisesRegex(RunError, "values.csv is missing"):
            read_runs(CASES / "runs_missing", "pce")

    def test_garbled_values(self):
        with self.assertRaisesRegex(RunError, "57.35.08"):
            read_runs(CASES / "runs_garbled", "pce")

    def test_missing_log(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.copy(folder)
            (runs / "spec" / "pce" / SLOW / "run.log").unlink()
            with self.assertRaisesRegex(RunError, "run.log is missing"):
                read_runs(runs, "pce")

    def test_garbled_log(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.copy(folder)
            log = runs / "spec" / "pce" / SLOW / "run.log"
            log.write_text(log.read_text().replace("bias_na = 118.442", "bias_na = 118.4.42"))
            with self.assertRaisesRegex(RunError, "118.4.42"):
                read_log(log)

    def test_repeated_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("pce_pct = 1\npce_pct = 2\n")
            with self.assertRaisesRegex(RunError, "printed twice"):
                read_log(log)

    def test_row_without_run(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.copy(folder)
            shutil.rmtree(runs / "spec" / "pce" / WEAK)
            with self.assertRaisesRegex(RunError, "has no run folder"):
                read_runs(runs, "pce")

    def test_bad_header(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = self.copy(folder)
            values = runs / "spec" / "values.csv"
            values.write_text(values.read_text().replace("row,where,value", "row,place,value"))
            with self.assertRaisesRegex(RunError, "header"):
                read_values(runs)

    def test_unknown_corner(self):
        with self.assertRaisesRegex(RunError, "no known corner"):
            read_point("nokit_pin_dbm_0.0_vdd_1.2", ["tt", "ss_cold"])

    def test_unreadable_point(self):
        with self.assertRaisesRegex(RunError, "cannot read"):
            read_point("tt_pin_dbm_high_vdd_1.2", ["tt"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
