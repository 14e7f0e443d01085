#!/usr/bin/env python3
"""Sweep reader tests"""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))

from datasheet_plots import (SweepError, current_text, drain_table, fill, read_idle, read_model, read_sweep,  # noqa: E402
                             read_weak)

SWEEP = """\
# made up for the reader test
corner,vdd,pin_dbm,pce_pct,s11_db,icell_ua,stress_v,run
tt,1.2,0,45.5,-12.25,375,1.62,pce_tt_0_1.2
ss_cold,1.2,-10,nan,-9.5,-0.4,1.21,pce_ss_cold_m10_1.2
"""

MODEL = """\
# made up for the reader test
corner,vdd,pin_dbm,pce_model_pct,s11_model_db,reflection_pts,l1_pts,gate_path_pts,conduction_pts,reverse_pts,other_pts
tt,1.2,-2.5,44,nan,7.5,6,4,23,12.5,3
"""


class ReaderTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def test_good_sweep(self):
        rows = read_sweep(self.write("sweep.csv", SWEEP))
        self.assertEqual(len(rows), 2)
        typical = rows[("tt", 1.2, 0.0)]
        self.assertEqual(typical["pce_pct"], 45.5)
        self.assertEqual(typical["s11_db"], -12.25)
        self.assertEqual(typical["run"], "pce_tt_0_1.2")
        slow = rows[("ss_cold", 1.2, -10.0)]
        self.assertTrue(math.isnan(slow["pce_pct"]))
        self.assertEqual(slow["icell_ua"], -0.4)

    def test_good_model(self):
        row = read_model(self.write("model.csv", MODEL))[("tt", 1.2, -2.5)]
        self.assertEqual(row["reverse_pts"], 12.5)
        self.assertTrue(math.isnan(row["s11_model_db"]))

    def test_missing_file(self):
        with self.assertRaisesRegex(SweepError, "cannot read"):
            read_sweep(Path(self.folder.name) / "absent.csv")

    def test_wrong_field_count(self):
        text = SWEEP + "ff_hot,1.2,0,50,-11,400,1.7\n"
        with self.assertRaisesRegex(SweepError, r"sweep.csv:5: 7 fields"):
            read_sweep(self.write("sweep.csv", text))

    def test_garbled_figure(self):
        text = SWEEP.replace("-12.25", "-12x25")
        with self.assertRaisesRegex(SweepError, "s11_db reads '-12x25'"):
            read_sweep(self.write("sweep.csv", text))

    def test_missing_column(self):
        text = MODEL.replace(",gate_path_pts", "").replace(",4,23", ",23")
        with self.assertRaisesRegex(SweepError, "column gate_path_pts missing"):
            read_model(self.write("model.csv", text))

    def test_repeated_point(self):
        text = SWEEP + SWEEP.splitlines()[2] + "\n"
        with self.assertRaisesRegex(SweepError, "appears twice"):
            read_sweep(self.write("sweep.csv", text))

    def test_reader_without_matplotlib(self):
        # Import in a fresh interpreter, because another test may have loaded matplotlib here
        code = "import sys, datasheet_plots; sys.exit('matplotlib' in sys.modules)"
        result = subprocess.run([sys.executable, "-c", code], cwd=ROOT / "study")
        self.assertEqual(result.returncode, 0)


IDLE = """\
# made up for the table test
corner,vdd,drain_na,bias_na,run
tt,1.2,94.46,91.89,a
tt,1.5,118,114.9,b
ss_cold,1.2,84.57,84.51,c
ss_cold,1.5,105.7,105.6,d
ff_hot,1.2,257.2,101.7,e
ff_hot,1.5,318.3,127.2,f
"""

WEAK = """\
# made up for the table test
corner,vdd,sensitivity_dbm,worst_drain_na,worst_at_dbm,idle_drain_na,points_below,run
tt,1.2,-10,120,-12.5,94.46,4,a
tt,1.5,-8,700,-10,118,6,b
ss_cold,1.2,-9,nan,none,84.57,5,none
ss_cold,1.5,none,900,-9,105.7,13,c
ff_hot,1.2,-9,1500,-10,257.2,5,e
ff_hot,1.5,-8,5270,-10,318.3,6,f
"""


class TableTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def test_drain_rows(self):
        idle = read_idle(self.write("idle.csv", IDLE))
        weak = read_weak(self.write("weak.csv", WEAK))
        lines = drain_table(idle, weak, "idle.csv", "weak.csv")
        text = "\n".join(lines)
        self.assertIn("   * - ff_hot, 1.5 V\n     - 318 nA\n     - 127 nA\n     - 5270 nA\n     - -10 dBm\n"
                      "     - -8 dBm", text)
        self.assertIn("   * - ss_cold, 1.2 V\n     - 85 nA\n     - 85 nA\n     - no figure\n     - none", text)
        self.assertIn("     - none\n   * - ff_hot, 1.2 V", text)

    def test_drain_row_missing(self):
        idle = read_idle(self.write("idle.csv", IDLE.replace("tt,1.5,118,114.9,b\n", "")))
        weak = read_weak(self.write("weak.csv", WEAK))
        with self.assertRaisesRegex(SweepError, "idle.csv: no row for tt at 1.5 V"):
            drain_table(idle, weak, "idle.csv", "weak.csv")

    def test_garbled_weak_row(self):
        with self.assertRaisesRegex(SweepError, "worst_drain_na reads '7o0'"):
            read_weak(self.write("weak.csv", WEAK.replace(",700,", ",7o0,")))

    def test_current_text(self):
        self.assertEqual([current_text(value) for value in (1124.4, 31.34, -5.266, 0.00798, float("nan"))],
                         ["1124", "31.3", "-5.27", "0.01", "no figure"])

    def test_fill_between_markers(self):
        marked = ("Before\n\n.. begin drain table, written by study/datasheet_plots.py from doc/idle.csv and "
                  "doc/weak_rf.csv\nold\n.. end drain table\n\nAfter\n")
        filled = fill(marked, "drain", ["new"], "datasheet.rst")
        self.assertIn("doc/weak_rf.csv\n\nnew\n\n.. end drain table", filled)
        self.assertNotIn("old", filled)
        with self.assertRaisesRegex(SweepError, "no single pair of markers"):
            fill(marked.replace(".. end drain table\n", ""), "drain", ["new"], "datasheet.rst")
        with self.assertRaisesRegex(SweepError, "no single pair of markers"):
            fill(marked + marked, "drain", ["new"], "datasheet.rst")


if __name__ == "__main__":
    unittest.main(verbosity=2)
