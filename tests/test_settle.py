"""Tests of the residue amplifier's gain and settling figures (meas.settle)."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import settle  # noqa: E402
from meas import wave  # noqa: E402

TICK = 62.5e-9
LSB = 0.8 / 1023


def step(t, t0, v0, v1, tau):
    """v0 before t0, then an exponential to v1 with time constant tau."""
    return np.where(t < t0, v0, v1 + (v0 - v1) * np.exp(-np.clip(t - t0, 0, None) / tau))


class SettleTime(unittest.TestCase):
    t = np.linspace(0, 2e-6, 40001)

    def test_exponential(self):
        # from zero: 0.5 % of the final value after tau ln 200
        for tau, a in ((40e-9, 0.29), (15e-9, -0.29)):
            v = step(self.t, 0.5e-6, 0.0, a, tau)
            ts, vf = settle.settle_time(self.t, v, 0.5e-6, 1.5e-6, a)
            self.assertAlmostEqual(ts / (tau * math.log(200)), 1.0, delta=2e-3)
            self.assertAlmostEqual(vf, a, delta=1e-6)

    def test_from_the_other_side(self):
        # from -0.2 V to +0.3 V: |v - 0.3| = 0.5 exp(-t/tau) reaches 1.5 mV after tau ln(333.3)
        tau = 30e-9
        v = step(self.t, 0.5e-6, -0.2, 0.3, tau)
        ts, _ = settle.settle_time(self.t, v, 0.5e-6, 1.5e-6, 0.3)
        self.assertAlmostEqual(ts / (tau * math.log(0.5 / 0.0015)), 1.0, delta=2e-3)

    def test_wrong_direction_fails(self):
        v = step(self.t, 0.5e-6, 0.0, -0.29, 40e-9)
        with self.assertRaises(settle.SettleError):
            settle.settle_time(self.t, v, 0.5e-6, 1.5e-6, 0.29)

    def test_no_step_fails(self):
        with self.assertRaises(settle.SettleError):
            settle.settle_time(self.t, np.full(self.t.size, 0.29), 0.5e-6, 1.5e-6, 0.29)

    def test_unsettled_gives_the_window(self):
        v = np.clip((self.t - 0.5e-6) * 1e6, 0, None) * 0.29
        ts, _ = settle.settle_time(self.t, v, 0.5e-6, 1.5e-6, 0.29)
        self.assertAlmostEqual(ts, 0.995e-6, delta=1e-9)

    def test_window_outside_run_fails(self):
        with self.assertRaises(settle.SettleError):
            settle.settle_time(self.t, self.t, 1.5e-6, 2.5e-6, 1.0)


def residue_run(path, taus, gain=8.0, residues=(47, -47, 47, -47), swap=False, vddd=1.2, ext=8,
                drift=0.0):
    """A wrdata file as benches/residue.sp writes it: a reset conversion, then one conversion a
    residue with P2 from tick 7.5 and STB 1.5 ticks before the conversion's end; the last two are
    ext ticks longer. VOP - VON steps to gain x residue, plus drift (V/s) from P2's rise."""
    tconv = 16 * TICK
    n = len(residues)
    lengths = [tconv] * (n + 1)
    for k in (n - 1, n):
        lengths[k] += ext * TICK
    starts = np.concatenate(([0.0], np.cumsum(lengths)))
    t = np.arange(0, starts[-1], 0.25e-9)
    vod = np.zeros(t.size)
    p2 = np.zeros(t.size)
    stb = np.zeros(t.size)
    for k, (r, tau) in enumerate(zip(residues, taus), start=1):
        t0, t1 = starts[k] + 7.5 * TICK, starts[k + 1] - 0.5 * TICK
        inside = (t >= t0) & (t < t1)
        vod[inside] = step(t[inside], t0, 0.0, gain * r * LSB, tau) + drift * (t[inside] - t0)
        p2[inside] = vddd
        stb[(t >= t1 - TICK) & (t < t1 - 0.5 * TICK)] = vddd
    if swap:
        vod = -vod
    cm = 0.6 + 0.01 * np.arange(t.size) / t.size
    with open(path, "w") as f:
        f.write(" time v(xcore.vop) v(xcore.von) v(p2d) v(stbd)\n")
        for row in zip(t, cm + vod / 2, cm - vod / 2, p2, stb):
            f.write(" ".join(f"{x:.10e}" for x in row) + "\n")


class ResidueFigures(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.dir.name, "residue.txt")

    def tearDown(self):
        self.dir.cleanup()

    def figures(self):
        return settle.residue_figures(self.path, (47, -47, 47, -47), LSB)

    def test_known_gain_and_settling(self):
        residue_run(self.path, (100e-9, 100e-9, 30e-9, 30e-9), gain=8.0)
        f = self.figures()
        self.assertAlmostEqual(f["gain"], 8.0, delta=1e-4)
        self.assertAlmostEqual(f["settle_ns"], 30 * math.log(200), delta=0.3)
        self.assertAlmostEqual(f["vocm_v"][-1], 0.61, delta=1e-3)

    def test_short_at_the_strobe(self):
        # tau 90 ns: at the nominal strobe, 7 ticks after P2, the output is still 0.77 % short of
        # its final value, and the true time to 0.5 % is 90 ln 200 = 476.8 ns. Phase 2 is 16 ticks
        # longer, so that the tail is flat in the window's last quarter.
        tau = 90e-9
        residue_run(self.path, (tau,) * 4, ext=16)
        f = self.figures()
        self.assertAlmostEqual(f["settle_ns"], 1e9 * tau * math.log(200), delta=0.3)
        self.assertAlmostEqual(f["t_amp_ns"], 7 * TICK * 1e9, delta=0.5)
        self.assertAlmostEqual(max(f["short_pct"]), 100 * math.exp(-7 * TICK / tau), delta=0.01)
        self.assertAlmostEqual(max(f["tail_tau_ns"]), 90, delta=0.5)
        self.assertAlmostEqual(f["gain"], 8.0, delta=2e-4)
        # measured against the output at the nominal strobe the same run reads short
        w = wave.read_wrdata(self.path)
        vod = w["v(xcore.vop)"] - w["v(xcore.von)"]
        t0 = 4 * 16 * TICK + 16 * TICK + 7.5 * TICK
        strobe_ref, _ = settle.settle_time(w["time"], vod, t0, t0 + 7 * TICK, -47)
        self.assertLess(1e9 * strobe_ref, 0.95 * f["settle_ns"])

    def test_phase2_too_short_fails(self):
        residue_run(self.path, (90e-9,) * 4, ext=0)
        with self.assertRaises(settle.SettleError):
            self.figures()

    def test_leakage_drift_removed(self):
        # 1 V/ms (0.94 mV over the lengthened phase 2) is taken out as a straight line
        residue_run(self.path, (30e-9,) * 4, drift=1e3)
        f = self.figures()
        self.assertAlmostEqual(f["settle_ns"], 30 * math.log(200), delta=0.5)
        self.assertAlmostEqual(f["drift_mv_us"][0], 1.0, delta=1e-3)

    def test_slow_second_pole_fails(self):
        # a 1 % part with tau 400 ns still moves in the last quarter of the window
        residue_run(self.path, (30e-9,) * 4)
        w = wave.read_wrdata(self.path)
        t0 = 3 * 16 * TICK + 7.5 * TICK
        slow = np.where(w["time"] > t0, 0.01 * 0.29 * np.exp(-np.clip(w["time"] - t0, 0, None) / 400e-9), 0)
        with open(self.path, "w") as f:
            f.write(" time v(xcore.vop) v(xcore.von) v(p2d) v(stbd)\n")
            for row in zip(w["time"], w["v(xcore.vop)"] - slow / 2, w["v(xcore.von)"] + slow / 2,
                           w["v(p2d)"], w["v(stbd)"]):
                f.write(" ".join(f"{x:.10e}" for x in row) + "\n")
        with self.assertRaises(settle.SettleError):
            self.figures()

    def test_gain_error_seen(self):
        residue_run(self.path, (30e-9,) * 4, gain=4.0)
        self.assertAlmostEqual(self.figures()["gain"], 4.0, delta=1e-4)

    def test_worst_in_both_orders(self):
        for taus, slow in (((30e-9, 30e-9, 20e-9, 40e-9), 1), ((30e-9, 30e-9, 40e-9, 20e-9), 0)):
            residue_run(self.path, taus)
            f = self.figures()
            self.assertAlmostEqual(f["settle_ns"], 40 * math.log(200), delta=0.3)
            self.assertAlmostEqual(f["settle_each_ns"][slow], 40 * math.log(200), delta=0.3)

    def test_low_logic_supply(self):
        residue_run(self.path, (30e-9,) * 4, vddd=1.08)
        self.assertAlmostEqual(self.figures()["settle_ns"], 30 * math.log(200), delta=0.3)

    def test_swapped_outputs_fail(self):
        residue_run(self.path, (30e-9,) * 4, swap=True)
        with self.assertRaises(settle.SettleError):
            self.figures()

    def test_wrong_number_of_conversions_fails(self):
        residue_run(self.path, (30e-9,) * 3, residues=(47, -47, 47))
        with self.assertRaises(settle.SettleError):
            self.figures()

    def test_missing_file_fails(self):
        with self.assertRaises(wave.WaveError):
            self.figures()

    def test_garbled_file_fails(self):
        residue_run(self.path, (30e-9,) * 4)
        with open(self.path) as f:
            lines = f.readlines()
        lines[100] = lines[100].replace("e", "x", 1)
        with open(self.path, "w") as f:
            f.writelines(lines[:500])
        with self.assertRaises(wave.WaveError):
            self.figures()

    def test_missing_vector_fails(self):
        with open(self.path, "w") as f:
            f.write(" time v(xcore.vop) v(p2d) v(stbd)\n 0 0 0 0\n 1 0 0 0\n")
        with self.assertRaises(wave.WaveError):
            self.figures()


if __name__ == "__main__":
    unittest.main()
