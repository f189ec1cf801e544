"""tools/datasheet_plots.py: the spectrum's scale and the choice of residue run."""
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet_plots  # noqa: E402


class Spectrum(unittest.TestCase):
    def test_tone_reads_its_level(self):
        n, k = 1000, 37
        y = 511.5 + 511.5 * 10 ** (-1 / 20) * np.sin(2 * np.pi * k * np.arange(n) / n)
        self.assertAlmostEqual(datasheet_plots.spectrum_dbfs(y)[k], -1.0, places=6)


class ResidueRun(unittest.TestCase):
    def tree(self, d, names):
        for name in names:
            os.makedirs(os.path.join(d, "spec", "residue", name))
            open(os.path.join(d, "spec", "residue", name, "residue.txt"), "w").close()

    def test_picks_each_mode_at_vcm(self):
        with tempfile.TemporaryDirectory() as d:
            self.tree(d, ["ss_cold_speed_1", "ss_cold_speed_1_vicm_0.5", "ss_cold_speed_0.0",
                          "ss_cold_speed_0.0_vicm_0.7"])
            self.assertIn("ss_cold_speed_1" + os.sep, datasheet_plots.residue_file(d, 1))
            self.assertIn("ss_cold_speed_0.0" + os.sep, datasheet_plots.residue_file(d, 0))

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.tree(d, ["ss_cold_speed_1_vicm_0.5"])
            with self.assertRaises(SystemExit):
                datasheet_plots.residue_file(d, 1)


if __name__ == "__main__":
    unittest.main()
