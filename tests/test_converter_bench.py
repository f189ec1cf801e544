"""Tests of the converter bench's run checks and start-up figure (benches/converter.py)."""
import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import blocks  # noqa: E402
import converter  # noqa: E402
from model import adc  # noqa: E402
from tests import synth_converter  # noqa: E402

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


class Figures(unittest.TestCase):
    """Known answers: waves drawn from the model with ideal parameters at known sampling edges
    (tests/synth_converter.py) read back by figures() and agree()."""
    NCONV = 100

    @classmethod
    def setUpClass(cls):
        cls.params = adc.load_params(os.path.join(ROOT, "tests", "cases", "model_ideal_fast.json"))

    def run_figures(self, lose=(), params=None):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "waves.txt")
            truth = synth_converter.write(path, self.params, self.NCONV, TCK, lose=lose)
            env = {"SIGNOFF_DIR": d, "SIGNOFF_SPEED": "1", "SIGNOFF_CORNER": "tt"}
            old = {k: os.environ.get(k) for k in env}
            os.environ.update(env)
            real = blocks.parameters
            blocks.parameters = lambda *a: (params or self.params, None)
            out, err = io.StringIO(), io.StringIO()
            try:
                with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                    converter.figures("converter", path, TCK, 1.2, self.NCONV)
            finally:
                blocks.parameters = real
                for k, v in old.items():
                    if v is None:
                        os.environ.pop(k, None)
                    else:
                        os.environ[k] = v
        fig = dict(ln.split(" = ") for ln in out.getvalue().splitlines() if " = " in ln)
        return fig, truth, err.getvalue()

    def test_known_answers(self):
        fig, t, _ = self.run_figures()
        x, m = t["x"], t["model"]
        k0 = int(np.argmax(m.locked & m.dvalid))
        self.assertEqual(int(fig["conversions_seen"]), self.NCONV)
        self.assertEqual(int(fig["lock_conversion"]), k0 + 1)
        self.assertAlmostEqual(float(fig["err_max_lsb"]), float(np.max(np.abs(m.dout - x)[k0:])), places=3)
        self.assertEqual(int(fig["lost_after_lock"]), 0)
        self.assertEqual(int(fig["false_locked"]), 0)
        # the residue was drawn with the ideal gain: the budget's fit reads it back
        self.assertAlmostEqual(float(fig["budget_res_gain"]), self.params["res_gain"], places=3)
        self.assertEqual(int(fig["budget_miscodes"]), 0)
        self.assertAlmostEqual(float(fig["p_analog_uw"]), t["p_uw"], places=3)
        # the model on its own waves: the same D everywhere, the same residue, 0 dB
        self.assertEqual(int(fig["agree_from_conversion"]), k0 + 1)
        self.assertEqual(int(fig["agree_conversions"]), self.NCONV - k0)
        self.assertEqual(float(fig["agree_d_share"]), 1.0)
        self.assertLess(float(fig["agree_residue_lsb"]), 1e-3)
        self.assertEqual(float(fig["agree_db"]), 0.0)

    def test_loss_of_lock_mid_run(self):
        fig, t, err = self.run_figures(lose=(60, 61, 62))
        self.assertEqual(int(fig["lost_after_lock"]), 3)
        self.assertGreater(float(fig["err_max_lsb"]), 90.0)
        # the transistors out of lock inside the window: no agreement figures
        self.assertNotIn("agree_db", fig)
        self.assertNotIn("agree_d_share", fig)
        self.assertIn("inside the agreement window", err)

    def test_model_gain_off(self):
        # the model's gain 12.5 % off reads in the residue figure and the prediction share
        p = dict(self.params, res_gain=self.params["res_gain"] * 9 / 8)
        fig, _, _ = self.run_figures(params=p)
        self.assertGreater(float(fig["agree_residue_lsb"]), 0.75)
        self.assertLess(float(fig["agree_d_share"]), 1.0)


if __name__ == "__main__":
    unittest.main()
