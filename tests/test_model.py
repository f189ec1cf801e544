"""Tests of the converter model (model/adc.py) and its command line (model/sndr.py)."""
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import adc  # noqa: E402
from model import logic_ref  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FAST = os.path.join(CASES, "model_ideal_fast.json")
LP = os.path.join(CASES, "model_ideal_lp.json")
AMP = 511.5 * 10 ** (-1 / 20)


def white_sqnr_db(delta, osr, noise_lsb_rms=0.0):
    """-1 dBFS tone against delta^2 / 12 (and the sampler's noise) spread over fs / 2, in band 2B / fs."""
    return 10 * math.log10((AMP ** 2 / 2) / ((delta ** 2 / 12 + noise_lsb_rms ** 2) / osr))


def with_(params, **kw):
    p = dict(params)
    p.update(kw)
    return adc.validate(p, "test")


class Ideal(unittest.TestCase):
    """Ideal parameters: the logic_ref loop, bit for bit, and the quantizer's white-noise SQNR."""

    def test_bit_exact_with_logic_ref(self):
        p = adc.load_params(FAST)
        # tracking, a jump that overranges, and EN low for ten conversions
        xs = [logic_ref.sine(n, 0.45 * 511.5, 20e3, 1e6, 0.0) + (200.0 if 600 <= n < 900 else 0.0)
              for n in range(2000)]
        en = [not 1200 <= n < 1210 for n in range(2000)]
        ref = logic_ref.run(xs, en=en)
        m = adc.run(p, xs, en=en)
        got = list(zip(m.d.tolist(), m.dout.tolist(), m.dvalid.tolist(), m.locked.tolist(), m.ovr.tolist()))
        self.assertEqual(got, ref)
        self.assertGreater(sum(1 for o in ref if not o[2]), 40)

    def test_sqnr_white_noise_figure(self):
        # delta = 12 LSB, OSR 25 in both modes: 53.35 dB
        expect = white_sqnr_db(12.0, 25.0)
        self.assertAlmostEqual(expect, 53.35, delta=0.01)
        for path in (FAST, LP):
            s = adc.sndr_db(adc.load_params(path))
            for db in (s.db_10hz, s.db_khz):
                self.assertAlmostEqual(db, expect, delta=0.3, msg=path)
            self.assertEqual(s.db, min(s.db_10hz, s.db_khz))

    def test_inverted_comparator(self):
        # a comparator with its inputs crossed fires below its threshold
        self.assertEqual(adc.flash(0.010, [0.0] * 9), 0x1FF)
        self.assertEqual(adc.flash(0.010, [0.0] * 9, [j == 4 for j in range(9)]), 0x1EF)
        # the middle one crossed: residues either side of 0 read a step off, about 20 dB lost
        p = adc.load_params(FAST)
        p["inverted"] = [j == 4 for j in range(9)]
        self.assertLess(adc.sndr_db(p).db, 40.0)

    def test_lost_lock_gives_a_figure(self):
        # residue gain 12: the outer comparators fire at two thirds of the residue, the loop drops out of lock
        # again and again; the figure is of DOUT as held over those conversions, and it is low
        s = adc.sndr_db(with_(adc.load_params(LP), res_gain=12.0))
        self.assertGreater(s.invalid, 1000)
        self.assertLess(s.db, 45.0)
        self.assertEqual(adc.sndr_db(adc.load_params(LP)).invalid, 0)

    def test_sampler_noise(self):
        rng = np.random.default_rng(5)
        n = adc.sample(np.zeros(200000), 2.0, rng)
        self.assertAlmostEqual(float(np.std(n)), 2.0, delta=0.02)
        a = adc.sample(np.zeros(10), 1.0, np.random.default_rng(3))
        b = adc.sample(np.zeros(10), 1.0, np.random.default_rng(3))
        self.assertTrue(np.array_equal(a, b))

    def test_noise_lowers_sndr(self):
        # noise power equal to the quantizer's: 3 dB lower
        sigma = math.sqrt(12.0)
        p = with_(adc.load_params(LP), noise_lsb_rms=sigma)
        s = adc.sndr_db(p)
        self.assertAlmostEqual(s.db_khz, white_sqnr_db(12.0, 25.0, sigma), delta=0.3)


class Thresholds(unittest.TestCase):
    """Gain error, threshold shift and settling referred to the input."""

    def flips_at(self, params, j):
        """Residue (LSB) at which comparator j turns on, by bisection on the model's own chain."""
        lsb = adc.lsb_v(params["vr_v"])
        settle = adc.settle_factor(params["t_amp_ns"], params["res_settle_ns"])
        th = [t / 1000 for t in params["thresholds_mv"]]

        def on(r):
            return (adc.flash(adc.residue_v(r, 0.0, params["res_gain"], lsb, settle), th) >> j) & 1

        lo, hi = -100.0, 100.0
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if on(mid) else (mid, hi)
        return hi

    def test_ideal_thresholds(self):
        p = adc.load_params(FAST)
        np.testing.assert_allclose(adc.input_thresholds_lsb(p), 12.0 * (np.arange(9) - 4), atol=1e-9)
        self.assertAlmostEqual(self.flips_at(p, 8), 48.0, delta=1e-9)

    def test_gain_error_two_percent(self):
        p = adc.load_params(FAST)
        q = with_(p, res_gain=p["res_gain"] * 1.02)
        self.assertAlmostEqual(adc.input_thresholds_lsb(q)[8], 48 / 1.02, delta=1e-9)
        self.assertAlmostEqual(self.flips_at(q, 8), 48 / 1.02, delta=1e-9)
        self.assertAlmostEqual(self.flips_at(q, 1), -36 / 1.02, delta=1e-9)

    def test_output_shift_one_lsb(self):
        # one input LSB at the output: 6.25 mV at the ideal gain, 6.26 mV at a gain of 8
        for gain, shift_mv in ((adc.load_params(FAST)["res_gain"], 6.25), (8.0, 6.26)):
            p = with_(adc.load_params(FAST), res_gain=gain)
            th = list(p["thresholds_mv"])
            th[6] += shift_mv
            q = with_(p, thresholds_mv=th)
            self.assertAlmostEqual(self.flips_at(q, 6) - self.flips_at(p, 6), 1.0, delta=1e-3)

    def test_settle_factor_known_answer(self):
        # t_amp = t_settle: within 0.5 %; twice: 0.5 % of 0.5 %
        self.assertAlmostEqual(adc.settle_factor(437.5, 437.5), 0.995, delta=1e-12)
        self.assertAlmostEqual(adc.settle_factor(800.0, 400.0), 1 - 0.005 ** 2, delta=1e-12)
        self.assertAlmostEqual(adc.settle_factor(437.5, 369.0), 1 - 200 ** (-437.5 / 369.0), delta=1e-12)
        p = with_(adc.load_params(FAST), res_settle_ns=437.5)
        self.assertAlmostEqual(adc.input_thresholds_lsb(p)[8], 48 / 0.995, delta=1e-9)


class Dac(unittest.TestCase):
    """Bit weights: bit 9 light by 1 % steps the DAC, and the converter, at mid-scale."""

    W = [2 ** k for k in range(9)] + [512 * 0.99]

    def test_ideal_levels(self):
        self.assertTrue(np.array_equal(adc.dac_levels([2 ** k for k in range(10)]), np.arange(1024)))

    def test_dnl_step_at_mid_scale(self):
        d = adc.dnl(adc.dac_levels(self.W))
        self.assertAlmostEqual(d[511], -0.01 * 512, delta=1e-9)      # 511 -> 512: 506.88 - 511 - 1
        self.assertEqual(float(np.max(np.abs(np.delete(d, 511)))), 0.0)

    def test_converter_offset_above_mid_scale(self):
        # above mid-scale the DAC is 5.12 LSB low, the residue as much high, and DOUT with it
        x = np.linspace(300, 720, 60000)
        ideal = adc.load_params(FAST)
        steps = []
        for p in (ideal, with_(ideal, dac_weights_lsb=self.W)):
            c = adc.run(p, x)
            self.assertTrue(c.dvalid[100:].all())
            e = c.dout - x
            steps.append(e[(x > 545) & (x < 645)].mean() - e[(x > 380) & (x < 480)].mean())
        self.assertAlmostEqual(steps[0], 0.0, delta=0.1)
        self.assertAlmostEqual(steps[1], 5.12, delta=0.1)


class ParamFile(unittest.TestCase):
    """A missing or garbled parameter file is a ParamsError naming the file and the key."""

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        with open(FAST) as f:
            self.good = json.load(f)

    def tearDown(self):
        self.tmp.cleanup()

    def write(self, obj=None, text=None):
        path = os.path.join(self.tmp.name, "params.json")
        with open(path, "w") as f:
            f.write(text if text is not None else json.dumps(obj))
        return path

    def fails(self, key, obj=None, text=None):
        path = self.write(obj, text)
        with self.assertRaises(adc.ParamsError) as e:
            adc.load_params(path)
        self.assertIn(path, str(e.exception))
        if key:
            self.assertIn(f"'{key}'", str(e.exception))
        return str(e.exception)

    def changed(self, key, value):
        p = dict(self.good)
        p[key] = value
        return p

    def test_ideal_files_load(self):
        self.assertEqual(adc.load_params(FAST)["speed"], 1)
        self.assertEqual(adc.load_params(LP)["speed"], 0)
        self.assertEqual(adc.load_params(self.write(self.good)), self.good)

    def test_missing_file(self):
        path = os.path.join(self.tmp.name, "none.json")
        with self.assertRaises(adc.ParamsError) as e:
            adc.load_params(path)
        self.assertIn(path, str(e.exception))

    def test_not_json(self):
        self.fails(None, text='{"source": "x",')

    def test_missing_key(self):
        for key in adc.CHECKS:
            p = dict(self.good)
            del p[key]
            self.assertIn("missing", self.fails(key, p))

    def test_unknown_key(self):
        self.fails("res_gian", self.changed("res_gian", 8.0))

    def test_wrong_length(self):
        self.fails("dac_weights_lsb", self.changed("dac_weights_lsb", [2 ** k for k in range(9)]))
        self.fails("thresholds_mv", self.changed("thresholds_mv", [75 * (j - 4) for j in range(10)]))

    def test_nan(self):
        text = json.dumps(self.changed("res_gain", 0.0)).replace('"res_gain": 0.0', '"res_gain": NaN')
        self.fails("res_gain", text=text)
        th = self.good["thresholds_mv"][:4] + [float("nan")] + self.good["thresholds_mv"][5:]
        self.fails("thresholds_mv", text=json.dumps(self.changed("thresholds_mv", th)))

    def test_text_for_number(self):
        self.fails("res_gain", self.changed("res_gain", "8"))
        self.fails("fs_hz", self.changed("fs_hz", "1e6"))
        self.fails("dac_weights_lsb", self.changed("dac_weights_lsb", [1, 2, 4, "8", 16, 32, 64, 128, 256, 512]))
        self.fails("speed", self.changed("speed", True))
        self.fails("sample", self.changed("sample", "3"))
        self.fails("corner", self.changed("corner", 3))

    def test_thresholds_out_of_order(self):
        # a comparator on the wrong tap pair is a circuit fault the model must show, not refuse
        th = list(self.good["thresholds_mv"])
        th[3] = -th[3]
        p = adc.load_params(self.write(self.changed("thresholds_mv", th)))
        self.assertEqual(p["thresholds_mv"][3], th[3])

    def test_inverted_key(self):
        self.fails("inverted", self.changed("inverted", [False] * 8))
        self.fails("inverted", self.changed("inverted", [0] * 9))

    def test_out_of_range(self):
        self.fails("res_gain", self.changed("res_gain", 80.0))
        self.fails("res_settle_ns", self.changed("res_settle_ns", 0.0))
        self.fails("noise_lsb_rms", self.changed("noise_lsb_rms", -0.1))
        self.fails("dac_weights_lsb", self.changed("dac_weights_lsb", [2 ** k * 1e-15 for k in range(10)]))

    def test_noise_note_says_estimate(self):
        self.fails("noise_note", self.changed("noise_note", "kT/C"))


class Agreement(unittest.TestCase):
    """agree_db: the model against a transistor run's DOUT on the same inputs."""

    def test_known_ratios(self):
        p = adc.load_params(FAST)
        x = adc.tone(400, 1, 400)
        m = adc.run(p, x)
        self.assertEqual(adc.agree_db(p, x, m.dout, 100, 400), 0.0)
        doubled = x + 2 * (m.dout - x)
        self.assertAlmostEqual(adc.agree_db(p, x, doubled, 100, 400), 20 * math.log10(2), delta=1e-9)

    def test_unlocked_window_refused(self):
        p = adc.load_params(FAST)
        x = adc.tone(400, 1, 400)
        with self.assertRaises(adc.ModelError):
            adc.agree_db(p, x, x + 1, 0, 400)


class AnyGain(unittest.TestCase):
    """The algorithmic loop of the records at other gains (not bit-exact)."""

    def test_white_noise_figure_and_gain_doubling(self):
        nrec = 16384
        x = adc.tone(adc.SETTLE + nrec, 327, nrec)
        for gain in (8.0, 16.0):
            y, over = adc.extrapolating_loop(x, gain)
            self.assertIsNone(over)
            s = logic_ref.sndr_db(y[adc.SETTLE:], 1e6, 327 * 1e6 / nrec, 20e3)
            self.assertAlmostEqual(s, white_sqnr_db(96.0 / gain, 25.0), delta=0.5)

    def test_overrange_reported(self):
        x = np.full(100, 500.0)
        x[60:] += 50.0                    # beyond 4 steps of 12 LSB
        y, over = adc.extrapolating_loop(x, 8.0)
        self.assertEqual(over, 60)
        self.assertEqual(len(y), 60)


class CommandLine(unittest.TestCase):

    def run_cli(self, *args):
        return subprocess.run([sys.executable, "-m", "model.sndr", *args], cwd=ROOT,
                              capture_output=True, text=True)

    def test_prints_figures(self):
        r = self.run_cli(LP)
        self.assertEqual(r.returncode, 0, r.stderr)
        figures = dict(line.split(" = ") for line in r.stdout.splitlines() if " = " in line)
        self.assertEqual(float(figures["sndr_db"]),
                         min(float(figures["sndr_10hz_db"]), float(figures["sndr_khz_db"])))
        self.assertRegex(r.stdout, r"(?m)^noise: .*an estimate from \.noise")
        self.assertEqual(figures["invalid_conversions"], "0")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "p.json")
            with open(LP) as f:
                p = json.load(f)
            del p["thresholds_mv"]
            with open(path, "w") as f:
                json.dump(p, f)
            r = self.run_cli(path)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("'thresholds_mv'", r.stderr)
        self.assertNotIn("sndr_db", r.stdout)


if __name__ == "__main__":
    unittest.main()
