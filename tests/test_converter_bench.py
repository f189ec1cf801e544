"""Tests of the converter bench's run checks and start-up figure (benches/converter.py)."""
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import converter  # noqa: E402

TCK = 62.5e-9


class RunChecks(unittest.TestCase):
    def test_t_stop_is_what_the_deck_writes(self):
        # 2 reset ticks, 16 ticks a conversion for 129, 2 more: 2068 ticks
        self.assertAlmostEqual(converter.t_stop(128, TCK), 2068 * TCK, delta=1e-15)
        os.environ["SIGNOFF_HEADER"] = os.environ["SIGNOFF_NETLIST"] = "unused.spice"
        try:
            text, tck = converter.deck("converter", 1, 128, 1.2, 1.2)
        finally:
            del os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        self.assertEqual(tck, TCK)
        self.assertIn(f".tran 1n {converter.t_stop(128, TCK):.6g} ", text)
        # no resume: ngspice's resume after a stop starts the analysis again from t = 0
        self.assertNotIn("resume", text)
        self.assertIn('ip_logic_cosim.so" delay=5e-10\n', text)
        self.assertIn(f"0 {TCK / 12:.4g}\n", text)
        # trtol 7 let the step cross the comparators' regeneration and the run stop on a NaN
        self.assertNotIn("xtrtol", text)
        text_b, _ = self.deck(converter.STEP_B)
        self.assertIn(f"0 {TCK / 11:.4g}\n", text_b)
        text_t, _ = self.deck(converter.TIGHT)
        self.assertIn('ip_logic_cosim.so" delay=5e-10\n', text_t)
        self.assertNotIn("xtrtol", text_t)

    def deck(self, step):
        os.environ["SIGNOFF_HEADER"] = os.environ["SIGNOFF_NETLIST"] = "unused.spice"
        try:
            return converter.deck("converter", 1, 128, 1.2, 1.2, step)
        finally:
            del os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    def test_setups_in_order(self):
        self.assertEqual([n for n, _ in converter.SETUPS], ["step", "step_b", "step_r4", "tight"])

    def test_clean_run(self):
        self.assertIsNone(converter.ended_short(1.3e-6, 1.3e-6))

    def test_ended_short(self):
        self.assertIn("before", converter.ended_short(0.9e-6, 1.3e-6))

    def test_last_time(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "w.txt")
            with open(path, "w") as f:
                f.write("time v(a)\n0 1\n1e-9 2\n2.5e-9 3\n\n")
            self.assertEqual(converter.last_time(path), 2.5e-9)
            with open(path, "w") as f:
                f.write("time v(a)\n")
            self.assertEqual(converter.last_time(path), 0.0)


class Startup(unittest.TestCase):
    def test_settled_from(self):
        x = np.array([1.0, 0.5, 0.2, 0.05, 0.02, 0.0])
        self.assertEqual(converter.settled_from(x, 0.1), 3)
        self.assertEqual(converter.settled_from(x, 2.0), 0)
        # a late excursion counts, in either direction
        self.assertEqual(converter.settled_from(np.array([0.0, 0.0, -0.3, 0.0, 0.0]), 0.1), 3)


class InputCommonMode(unittest.TestCase):
    def test_default_and_row_value(self):
        old = os.environ.pop("SIGNOFF_VICM", None)
        try:
            self.assertEqual(converter.input_cm(), 0.6)
            os.environ["SIGNOFF_VICM"] = "0.7"
            self.assertEqual(converter.input_cm(), 0.7)
            os.environ["SIGNOFF_VICM"] = "garbled"
            with self.assertRaises(ValueError):
                converter.input_cm()
        finally:
            os.environ.pop("SIGNOFF_VICM", None)
            if old is not None:
                os.environ["SIGNOFF_VICM"] = old


if __name__ == "__main__":
    unittest.main()
