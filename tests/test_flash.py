"""Tests of the flash threshold search's figures (meas.flash)."""
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import flash  # noqa: E402
from meas import wave  # noqa: E402

LSB = 0.8 / 1023
TICK = 62.5e-9
STEP0 = 4.8
NPROBE = 7


def search(trip, nprobe=NPROBE, inverted=False):
    """Probes in the order benches/flash.sp makes them, for comparators that trip at `trip` (LSB):
    comparator j starts at its nominal threshold and moves by STEP0 / 2^m against each decision."""
    r = np.array([12.0 * (j - 4) for j in range(9)])
    comp, res, q = [], [], []
    for m in range(nprobe):
        for j in range(9):
            d = (r[j] < trip[j]) if inverted else (r[j] > trip[j])
            comp.append(j)
            res.append(r[j])
            q.append(d)
            r[j] += -STEP0 / 2 ** m if d else STEP0 / 2 ** m
    return np.array(comp), np.array(res), np.array(q)


def write_run(path, comp, res, q, gain=8.0):
    """A wrdata file as benches/flash.sp writes it: a reset conversion, then one probe a conversion,
    STB over ticks [14.5, 15), each Q holding its decision from 1 ns after its strobe until P1E rises
    (tick 0.5 of the next conversion), where ip_cmp clears it."""
    tconv = 16 * TICK
    n = len(comp) + 1
    t = np.arange(0, n * tconv, 2e-9)
    k = np.floor(t / tconv).astype(int)
    tick = (t - k * tconv) / TICK
    rr = np.where(k >= 1, np.asarray(res)[np.clip(k - 1, 0, None)], 0.0)
    vod = gain * rr * LSB
    stb = np.where((k >= 1) & (tick >= 14.5) & (tick < 15.0), 1.2, 0.0)
    qs = np.zeros((9, t.size))
    for i, (j, d) in enumerate(zip(comp, q)):
        held = (t >= (i + 1) * tconv + 14.5 * TICK + 1e-9) & (t < (i + 2) * tconv + 0.5 * TICK)
        qs[j, held] = 1.2 if d else 0.0
    with open(path, "w") as f:
        f.write(" time v(r) v(xcore.vop) v(xcore.von) v(stbd) "
                + " ".join(f"v(q{j})" for j in range(9)) + "\n")
        for i in range(t.size):
            row = [t[i], rr[i], 0.6 + vod[i] / 2, 0.6 - vod[i] / 2, stb[i]] + list(qs[:, i])
            f.write(" ".join(f"{x:.10e}" for x in row) + "\n")


class Thresholds(unittest.TestCase):
    dev = np.array([0.37, -1.2, 2.5, 0.0, -0.04, 1.01, -3.3, 0.6, -2.05])

    def test_known_thresholds(self):
        trip = 12.0 * (np.arange(9) - 4) + self.dev
        rows = flash.thresholds(*self.with_vod(*search(trip)))
        for x, d in zip(rows, self.dev):
            self.assertEqual(x["status"], "ok")
            self.assertAlmostEqual(x["threshold_lsb"] - x["nominal_lsb"], d, delta=x["res_lsb"] + 1e-9)
            self.assertLessEqual(x["res_lsb"], 0.075 + 1e-9)
            self.assertAlmostEqual(x["threshold_mv"], 8 * (x["nominal_lsb"] + d) * LSB * 1e3,
                                   delta=8 * x["res_lsb"] * LSB * 1e3 + 1e-9)

    @staticmethod
    def with_vod(comp, res, q, gain=8.0):
        return comp, res, gain * res * LSB, q

    def test_inverted_decisions_fail(self):
        trip = 12.0 * (np.arange(9) - 4) + self.dev
        rows = flash.thresholds(*self.with_vod(*search(trip, inverted=True)))
        self.assertTrue(all(x["status"] != "ok" for x in rows))
        with self.assertRaises(flash.FlashError):
            flash.worst(rows)

    def test_out_of_range(self):
        trip = 12.0 * (np.arange(9) - 4)
        trip[7] += 10.0
        trip[1] -= 10.0
        rows = flash.thresholds(*self.with_vod(*search(trip)))
        self.assertTrue(rows[7]["status"].startswith("above"))
        self.assertTrue(rows[1]["status"].startswith("below"))
        self.assertEqual(rows[4]["status"], "ok")

    def test_not_monotonic(self):
        comp = np.array([0, 0, 0])
        res = np.array([-48.0, -46.0, -47.0])
        q = np.array([True, False, False])
        comp9 = np.concatenate((comp, np.arange(1, 9)))
        res9 = np.concatenate((res, 12.0 * (np.arange(1, 9) - 4)))
        q9 = np.concatenate((q, np.zeros(8, bool)))
        rows = flash.thresholds(comp9, res9, res9 * 8 * LSB, q9)
        self.assertTrue(rows[0]["status"].startswith("not monotonic"))

    def test_worst_in_both_orders(self):
        for dev in ((0, 0, 1.5, 0, 0, 0, -2.0, 0, 0), (0, 0, -2.0, 0, 0, 0, 1.5, 0, 0)):
            trip = 12.0 * (np.arange(9) - 4) + np.array(dev)
            rows = flash.thresholds(*self.with_vod(*search(trip)))
            d_lsb, q_lsb, d_mv, q_mv = flash.worst(rows)
            self.assertAlmostEqual(d_lsb, -2.0, delta=0.075)
            self.assertEqual(q_lsb, dev.index(-2.0))
            self.assertAlmostEqual(d_mv, -2.0 * 8 * LSB * 1e3, delta=0.5)


class Probes(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "flash.txt")

    def tearDown(self):
        self.dir.cleanup()

    def test_file_known_answer(self):
        dev = np.array([0.37, -1.2, 2.5, 0.0, -0.04, 1.01, -3.3, 0.6, -2.05])
        comp, res, q = search(12.0 * (np.arange(9) - 4) + dev, nprobe=4)
        write_run(self.path, comp, res, q)
        c, r, v, d = flash.probes(self.path)
        np.testing.assert_array_equal(c, comp)
        np.testing.assert_allclose(r, res, atol=1e-9)
        np.testing.assert_allclose(v, 8 * res * LSB, atol=1e-9)
        np.testing.assert_array_equal(d, q)

    def test_run_ends_before_last_read_fails(self):
        comp, res, q = search(12.0 * (np.arange(9) - 4), nprobe=1)
        write_run(self.path, comp, res, q)
        with open(self.path) as f:
            lines = f.readlines()
        keep = [ln for ln in lines[1:] if float(ln.split()[0]) < 9 * 16 * TICK + 15.0 * TICK]
        with open(self.path, "w") as f:
            f.writelines(lines[:1] + keep)
        with self.assertRaises(flash.FlashError):
            flash.probes(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(wave.WaveError):
            flash.probes(self.path)

    def test_garbled_file_fails(self):
        write_run(self.path, *search(12.0 * (np.arange(9) - 4), nprobe=1))
        with open(self.path) as f:
            lines = f.readlines()
        lines[40] = lines[40][:30] + "\n"
        with open(self.path, "w") as f:
            f.writelines(lines)
        with self.assertRaises(wave.WaveError):
            flash.probes(self.path)

    def test_short_run_fails(self):
        comp, res, q = search(12.0 * (np.arange(9) - 4), nprobe=1)
        write_run(self.path, comp[:5], res[:5], q[:5])
        with self.assertRaises(flash.FlashError):
            flash.probes(self.path)


if __name__ == "__main__":
    unittest.main()
