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

from datasheet_plots import SweepError, read_model, read_sweep  # noqa: E402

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


if __name__ == "__main__":
    unittest.main(verbosity=2)
