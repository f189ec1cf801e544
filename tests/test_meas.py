"""Tests of the measurement code (python3 -m unittest discover -s tests)."""
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import converter as cv  # noqa: E402
from meas import wave  # noqa: E402


class CodeScale(unittest.TestCase):
    def test_code_centres(self):
        # code D stands for -VR + D 2VR/1023: D = 0, 1023 and 300 come back exactly
        for d in (0, 300, 1023):
            self.assertAlmostEqual(float(cv.code_of(-0.4 + d * 0.8 / 1023)), d, places=9)

    def test_1024_scale_caught(self):
        # a 2VR/1024 scale misreads code 1000 by about one LSB: this must not pass as equal
        v = -0.4 + 1000 * 0.8 / 1024
        self.assertGreater(abs(float(cv.code_of(v)) - 1000), 0.9)

    def test_sign_and_factor(self):
        self.assertAlmostEqual(float(cv.code_of(0.0)), 511.5)
        self.assertAlmostEqual(float(cv.code_of(0.4)) - float(cv.code_of(0.2)), 255.75)


class ErrMax(unittest.TestCase):
    def test_dc_on_code_centre_is_zero(self):
        x = cv.code_of(np.full(10, -0.4 + 700 * 0.8 / 1023))
        e, _ = cv.err_max(np.full(10, 700), x, 0)
        self.assertAlmostEqual(e, 0.0, places=9)

    def test_worst_in_both_orders(self):
        x = np.zeros(6)
        a, ka = cv.err_max(np.array([0, 0, 3, -7, 1, 0]), x, 0)
        b, kb = cv.err_max(np.array([0, 0, -7, 3, 1, 0]), x, 0)
        self.assertEqual((a, ka), (7.0, 3))
        self.assertEqual((b, kb), (7.0, 2))

    def test_before_lock_ignored(self):
        e, k = cv.err_max(np.array([100, 0, 2, 0]), np.zeros(4), 1)
        self.assertEqual((e, k), (2.0, 2))

    def test_no_lock_fails(self):
        with self.assertRaises(cv.MeasureError):
            cv.err_max(np.zeros(3), np.zeros(3), None)


class Lock(unittest.TestCase):
    def test_first_lock(self):
        self.assertEqual(cv.first_lock([0, 1, 0, 1, 1], [1, 1, 1, 1, 1]), 1)
        self.assertEqual(cv.first_lock([1, 1, 1], [1, 1, 1]), 0)
        self.assertEqual(cv.first_lock([1, 1, 1, 1], [0, 1, 1, 1]), 1)
        self.assertIsNone(cv.first_lock([0, 0, 0], [1, 1, 1]))

    def test_loss_of_lock_mid_run_counts(self):
        # review case N3: locked at 2, lost lock for 3 conversions 95 LSB off (LOCKED high on one of
        # them), locked again: err_max and the lost count see it
        n = 12
        x = np.full(n, 500.0)
        dout = x + 2.0
        dout[6:9] = 595.0
        locked = np.array([0, 0, 1, 1, 1, 1, 1, 0, 0, 1, 1, 1], bool)
        dvalid = np.array([0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1], bool)
        k = cv.first_lock(locked, dvalid)
        self.assertEqual(k, 2)
        self.assertEqual(cv.err_max(dout, x, k), (95.0, 6))
        self.assertEqual(cv.lost_after_lock(locked, dvalid, dout, x, k), 3)
        # clean run: none lost; a conversion 12.5 LSB off counts although locked
        self.assertEqual(cv.lost_after_lock(np.ones(n, bool), np.ones(n, bool), x + 12, x, 0), 0)
        off = x.copy()
        off[5] += 12.5
        self.assertEqual(cv.lost_after_lock(np.ones(n, bool), np.ones(n, bool), off, x, 0), 1)
        with self.assertRaises(cv.MeasureError):
            cv.lost_after_lock(locked, dvalid, dout, x, None)

    def test_agree_window(self):
        ok = np.ones(100, bool)
        tr, m = ok.copy(), ok.copy()
        tr[:23], m[:30] = False, False
        self.assertEqual(cv.agree_window(tr, m, 64), 30)         # the later of the two first locks
        self.assertEqual(cv.agree_window(m, tr, 64), 30)
        with self.assertRaises(cv.MeasureError):                  # 70 conversions, 71 needed
            cv.agree_window(tr, m, 71)
        for side in (0, 1):                                       # a loss of lock inside the window
            a, b = tr.copy(), m.copy()
            (a, b)[side][80] = False
            with self.assertRaises(cv.MeasureError):
                cv.agree_window(a, b, 64)
        with self.assertRaises(cv.MeasureError):                  # never locked
            cv.agree_window(np.zeros(100, bool), m, 64)
        with self.assertRaises(cv.MeasureError):
            cv.agree_window(tr[:99], m, 64)

    def test_d_share(self):
        d = np.arange(10)
        e = d.copy()
        e[[1, 7]] += 1
        self.assertEqual(cv.d_share(e, d, 2), 7 / 8)                # conversion 1 lies before the window
        self.assertEqual(cv.d_share(d, d, 0), 1.0)
        with self.assertRaises(cv.MeasureError):
            cv.d_share(d, d, 10)

    def test_first_good(self):
        x = np.array([0, 0, 0, 0, 0.0])
        d = np.array([50, 3, 20, 4, -5])
        z = np.zeros(5, bool)
        self.assertEqual(cv.first_good(d, x, z, z), 3)
        self.assertEqual(cv.first_good(d[::-1], x, z, z), None)
        over = np.array([0, 0, 0, 1, 0], bool)
        self.assertEqual(cv.first_good(np.zeros(5), x, over, z), 4)

    def test_false_locks(self):
        self.assertEqual(cv.false_locks([1, 1, 0, 1], [0, 13, 50, 12], np.zeros(4)), 1)


class Budget(unittest.TestCase):
    def synth(self, gain, offset_lsb=0.0):
        rng = np.random.default_rng(1)
        x = rng.uniform(100, 900, 200)
        p = np.round(x + rng.uniform(-40, 40, 200))
        r = x - p
        vres = gain * cv.lsb_v() * (r + offset_lsb)
        c = cv.ideal_count(r + offset_lsb)
        return x, p, c, vres

    def test_gain_and_offset(self):
        b = cv.budget(*self.synth(7.6, 2.0), 0)
        self.assertAlmostEqual(b["res_gain"], 7.6, places=6)
        self.assertAlmostEqual(b["offset_lsb"], 2.0, places=6)
        self.assertAlmostEqual(b["gain_lsb"], 36 * (8 / 7.6 - 1), places=6)

    def test_quant_bound(self):
        b = cv.budget(*self.synth(8.0), 0)
        self.assertLessEqual(b["quant_lsb"], 6.0 + 1e-9)
        self.assertGreater(b["quant_lsb"], 5.0)
        self.assertEqual(b["miscodes"], 0)

    def test_miscode_found(self):
        x, p, c, vres = self.synth(8.0)
        k = int(np.argmin(np.abs(x - p - 12)))          # just about threshold j = 1
        c = c.copy()
        c[k] += 1 if (x - p)[k] < 12 else -1
        b = cv.budget(x, p, c, vres, 0)
        self.assertEqual(b["miscodes"], 1)
        # distance from the ladder's 75 mV threshold, in input LSB at the fitted gain
        self.assertAlmostEqual(b["flash_lsb"], abs(vres[k] - 0.075) / (8 * cv.lsb_v()), places=6)


class Power(unittest.TestCase):
    def test_mean_power(self):
        t = np.linspace(0, 1e-6, 1001)
        v = np.full_like(t, 1.2)
        i = 10e-6 * (1 + np.sin(2 * np.pi * 5e6 * t))   # mean 10 uA over whole periods
        self.assertAlmostEqual(cv.mean_power(t, [(v, i)], 0, 1e-6) * 1e6, 12.0, places=3)
        with self.assertRaises(cv.MeasureError):
            cv.mean_power(t, [(v, i)], 1e-6, 0)


class Wave(unittest.TestCase):
    def write(self, text):
        f = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        f.write(text)
        f.close()
        self.addCleanup(os.unlink, f.name)
        return f.name

    def test_read(self):
        p = self.write(" time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
        w = wave.read_wrdata(p, need=["v(a)"])
        self.assertEqual(list(w["v(b)"]), [2, 4, 6])

    def test_missing_file(self):
        with self.assertRaises(wave.WaveError):
            wave.read_wrdata("/nonexistent/w.txt")

    def test_garbled(self):
        with self.assertRaises(wave.WaveError):
            wave.read_wrdata(self.write("time v(a)\n0 1\n1e-9 x\n2e-9 3\n"))
        with self.assertRaises(wave.WaveError):
            wave.read_wrdata(self.write("time v(a)\n0 1\n1e-9 1 2\n2e-9 3\n"))
        with self.assertRaises(wave.WaveError):
            wave.read_wrdata(self.write("0 1\n1 2\n2 3\n"))

    def test_missing_vector(self):
        with self.assertRaises(wave.WaveError):
            wave.read_wrdata(self.write("time v(a)\n0 1\n1 2\n2 3\n"), need=["v(q)"])

    def test_edges(self):
        t = np.array([0, 1, 2, 3, 4.0])
        v = np.array([1, 1, 0, 1, 0.0])
        self.assertEqual(list(wave.falling_edges(t, v, 0.5)), [1.5, 3.5])
        self.assertEqual(list(wave.rising_edges(t, v, 0.5)), [2.5])


if __name__ == "__main__":
    unittest.main()
