#!/usr/bin/env python3
"""Route study tests"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))
sys.path.insert(0, str(ROOT / "study" / "routes" / "zero"))

import route  # noqa: E402


def result(figures=None, notes=None, error=""):
    """Return a simulate result with one run, or with none where figures is None."""
    runs = [] if figures is None else [{"figures": figures}]
    return {"runs": runs, "notes": notes or {}, "error": error}


class TasksTest(unittest.TestCase):

    def test_every_point_at_both_corners(self):
        work = route.tasks("ideal", "build/x", {"vset": 1.95})
        print(f"route tasks: {len(work)}")
        self.assertEqual(len(work), 2 * len(route.POINTS))
        names = [task[0] for task in work]
        self.assertEqual(len(set(names)), len(names))
        self.assertEqual({task[2] for task in work}, {"ss_cold", "ff_hot"})

    def test_settings_and_step_reach_the_run(self):
        work = {task[0]: task for task in route.tasks("device", "build/x", {"vset": 1.92})}
        step = work["ff_hot_step_2to5dbm_1v5"][3]
        self.assertEqual(step["pin_dbm"], [5])
        self.assertEqual(step["vdd"], [1.5])
        self.assertEqual(step["step_db"], [3])
        self.assertEqual(step["vset"], [1.92])
        plain = work["ss_cold_m8dbm_1v2"][3]
        self.assertEqual(plain["pin_dbm"], [-8])
        self.assertNotIn("step_db", plain)
        self.assertEqual(work["ss_cold_m8dbm_1v2"][1], "device")


class LinesTest(unittest.TestCase):

    def figures(self, **changes):
        found = {"stress_v": 1.9612, "icell_ua": 4.25, "pce_pct": 0.2, "s11_db": -5.04, "rf_half_v": 0.877,
                 "peak_end_v": 1.955, "shunt_ms": 5.6}
        found.update(changes)
        return found

    def test_settled_run_in_column_order(self):
        line = route.lines({"a": result(self.figures())})[0]
        self.assertEqual(line, ["a", "1.961", "4.25", "0.2", "-5.04", "0.877", "1.955", "5.60", "settled"])

    def test_unsettled_run_takes_the_window_figures(self):
        figures = self.figures(icell_ua=None, pce_pct=None, stress_v=None, s11_db=None,
                               window_icell_ua=-1.5, window_pce_pct=-0.07, window_stress_v=1.9931)
        notes = {"ss": ["DUT dut not settled: the cell current drifts 2 %"]}
        line = route.lines({"b": result(figures, notes)})[0]
        self.assertEqual(line[1:4], ["1.993", "-1.50", "-0.1"])
        self.assertEqual(line[4], "none")
        self.assertIn("not settled", line[-1])

    def test_bench_figure_wins_over_the_window(self):
        figures = self.figures(window_icell_ua=99.0, window_stress_v=9.9)
        line = route.lines({"c": result(figures)})[0]
        self.assertEqual(line[1:3], ["1.961", "4.25"])

    def test_failed_run_keeps_its_line(self):
        found = route.lines({"ss_cold_m8dbm_1v2": result(None, error="no run folder"), "e": result(self.figures())})
        self.assertEqual([line[0] for line in found], ["ss_cold, -8 dBm, 1.2 V", "e"])
        self.assertEqual(found[0][1], "none")
        self.assertIn("no run folder", found[0][-1])
        self.assertEqual(len(found[0]), len(route.HEADER))


class ReportTest(unittest.TestCase):

    def test_missing_folder_is_an_error_line(self):
        work = route.tasks("ideal", "build/routes/nothing_here", {})[:1]
        found = route.report(work)
        print(f"report of a missing folder: {found[work[0][0]]['error']}")
        self.assertEqual(found[work[0][0]]["runs"], [])
        self.assertIn("missing", found[work[0][0]]["error"])

    def test_labels_read_corner_and_point(self):
        self.assertEqual(route.label("ff_hot_step_2to5dbm_1v5"), "ff_hot, step 2 to 5 dBm, 1.5 V")
        self.assertEqual(route.label("other"), "other")


if __name__ == "__main__":
    unittest.main(verbosity=2)
