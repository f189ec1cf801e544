"""Tests of model/logic_ref.py against the RTL's Icarus dump, and of its SNDR and dither figures."""

import math
import os
import struct
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import logic_ref as ref  # noqa: E402

DUMP = os.path.join(ROOT, "build", "logic", "tb_dump.txt")
RTL = os.path.join(ROOT, "rtl", "ip_logic.sv")
WRAPPER = os.path.join(ROOT, "rtl", "ip_logic_cosim.sv")
TB = os.path.join(ROOT, "tests", "logic", "tb_ip_logic.sv")


def bits_to_float(h):
    return struct.unpack(">d", bytes.fromhex(h))[0]


def ensure_dump():
    """Runs the Icarus bench when its dump is missing or stale; a missing tool is an error."""
    newest = max(os.path.getmtime(RTL), os.path.getmtime(TB))
    if os.path.exists(DUMP) and os.path.getmtime(DUMP) >= newest:
        return
    os.makedirs(os.path.dirname(DUMP), exist_ok=True)
    vvp = os.path.join(ROOT, "build", "logic", "tb_ip_logic.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, TB, RTL], check=True)   # bench first: its timescale
    subprocess.run(["vvp", "-n", vvp, "+dump=" + DUMP], check=True, stdout=subprocess.DEVNULL)


def read_dump():
    """Header {key: fields} and rows (n, x, en, D, DOUT, DVALID, LOCKED, OVR)."""
    head, rows = {}, []
    with open(DUMP) as f:
        for line in f:
            if line.startswith("#"):
                w = line[1:].split()
                head[w[0]] = w[1:]
                continue
            n, xh, en, d, dout, dvalid, locked, ovr = line.split()
            rows.append((int(n), bits_to_float(xh), en == "1", int(d), int(dout),
                         dvalid == "1", locked == "1", ovr == "1"))
    return head, rows


class TestAgainstRtl(unittest.TestCase):
    """(1) The reference reproduces the Icarus bench's output sequence, conversion by conversion."""

    def test_holdoff_one_value(self):
        # bench (from the DUT) and reference (from the source) agree; the wrapper takes the default
        ensure_dump()
        head, _ = read_dump()
        self.assertEqual(int(head["holdoff"][0]), ref.HOLDOFF)
        with open(WRAPPER) as f:
            self.assertNotRegex(f.read(), r"\bip_logic\s*#")

    def test_reset_outputs(self):
        ensure_dump()
        head, _ = read_dump()
        w = head["reset"]
        got = {w[i]: int(w[i + 1]) for i in range(0, len(w), 2)}
        self.assertEqual(got, ref.RESET_OUTPUTS)

    def test_dump_matches(self):
        ensure_dump()
        _, rows = read_dump()
        self.assertEqual(len(rows), 2000)
        xs = [r[1] for r in rows]
        out = ref.run(xs, en=[r[2] for r in rows])
        for r, o in zip(rows, out):
            self.assertEqual((r[3], r[4], r[5], r[6], r[7]), o, "conversion %d" % r[0])
        # the stimulus exercised tracking, overrange re-acquisition, the input beyond full scale and
        # EN low
        self.assertGreater(sum(r[5] for r in rows), 1800)
        self.assertGreater(sum(r[7] for r in rows), 50)
        self.assertTrue(any(not r[2] for r in rows))
        # and the bench's input expression is the model's, to the bit
        same = sum(1 for r in rows if r[1] == ref.sine(r[0], 0.45 * 511.5, 20e3, 1e6, 0.0)
                   + (200.0 if 600 <= r[0] < 900 else 0.0) + (700.0 if 1500 <= r[0] < 1600 else 0.0))
        self.assertEqual(same, len(rows))


class TestSndr(unittest.TestCase):
    """(2) SNDR of the ideal-analog loop, -1 dBFS, 20 kHz band at 1 MS/s, with the dither."""

    figures = {}

    @classmethod
    def tearDownClass(cls):
        for k, v in sorted(cls.figures.items()):
            print("\n  SNDR %s = %.2f dB" % (k, v), end="")
        print()

    def test_10hz(self):
        s = ref.tone_sndr(10.0)
        self.figures["10 Hz, dither"] = s
        self.assertGreaterEqual(s, 48.0)

    def test_3khz(self):
        s = ref.tone_sndr(3e3)
        self.figures["3 kHz, dither"] = s
        self.assertGreaterEqual(s, 48.0)

    def test_10hz_without_dither(self):
        # d forced to 0: the reconstruction grid repeats along the slow input, the error is tonal
        s = ref.tone_sndr(10.0, use_dither=False)
        self.figures["10 Hz, d = 0"] = s
        self.assertLess(s, ref.tone_sndr(10.0) - 3.0)


class TestDither(unittest.TestCase):
    """The bench's dither figure on its ramp; without dither a fixed grid (a, a, a+6, a+6)."""

    def ramp(self, use_dither):
        xs = [300.25 + 0.05 * n for n in range(1200)]       # the bench's ramp
        out = ref.run(xs, use_dither=use_dither)[100:]
        self.assertTrue(all(o[2] for o in out))
        return ref.grid_mod12([o[1] for o in out])

    def test_with_dither(self):
        ncls, share = self.ramp(True)
        self.assertEqual(ncls, 12)
        self.assertLessEqual(share, 0.25)

    def test_without_dither_fixed_grid(self):
        self.assertEqual(self.ramp(False), (2, 0.5))


class TestSndrRoutine(unittest.TestCase):
    """(3) Known answers of sndr_db."""

    FS, N, BAND = 1e6, 200000, 20e3

    def sine(self, amp, f):
        import numpy as np
        n = np.arange(self.N)
        return amp * np.sin(2 * np.pi * f * n / self.FS + 0.3)

    def test_white_error(self):
        import numpy as np
        amp, sigma = 400.0, 3.0
        rng = np.random.default_rng(12345)
        y = self.sine(amp, 3e3) + 500.0 + rng.normal(0.0, sigma, self.N)
        expect = 10 * math.log10((amp ** 2 / 2) / (sigma ** 2 * self.BAND / (self.FS / 2)))
        self.assertAlmostEqual(ref.sndr_db(y, self.FS, 3e3, self.BAND), expect, delta=0.2)

    def test_uniform_error(self):
        import numpy as np
        amp, q = 455.7, 12.0
        rng = np.random.default_rng(7)
        y = self.sine(amp, 10.0) + rng.uniform(-q / 2, q / 2, self.N)
        expect = 10 * math.log10((amp ** 2 / 2) / (q ** 2 / 12 * self.BAND / (self.FS / 2)))
        self.assertAlmostEqual(ref.sndr_db(y, self.FS, 10.0, self.BAND), expect, delta=0.2)

    def test_harmonic_in_band_counts_out_of_band_not(self):
        y = self.sine(400.0, 3e3) + self.sine(4.0, 9e3) + self.sine(40.0, 100e3)
        self.assertAlmostEqual(ref.sndr_db(y, self.FS, 3e3, self.BAND), 40.0, delta=0.01)

    def test_incoherent_refused(self):
        with self.assertRaises(ValueError):
            ref.sndr_db(self.sine(1.0, 3.1e3), self.FS, 3.1e3 + 0.001, self.BAND)


class TestModel(unittest.TestCase):
    """Small checks of the reference's own pieces."""

    def test_lfsr_period_and_step16(self):
        s, n = ref.SEED, 0
        while True:
            s = ref.lfsr_step(s)
            n += 1
            if s == ref.SEED:
                break
        self.assertEqual(n, 65535)
        s = ref.SEED
        t = ref.SEED
        for _ in range(100):
            for _ in range(16):
                s = ref.lfsr_step(s)
            t = ref.lfsr_step16(t)
            self.assertEqual(s, t)

    def test_dither_range(self):
        ds = {ref.dither(v) for v in range(65536)}
        self.assertEqual(ds, set(range(-6, 6)))

    def test_beyond_full_scale(self):
        # over with p at 1023 (under with p at 0): DOUT the rail, DVALID and OVR high, LOCKED low
        for x, rail in ((1300.0, 1023), (-300.0, 0)):
            out = ref.run([x] * 60)
            self.assertEqual(out[-1], (rail, rail, True, False, True))
            first = min(k for k, o in enumerate(out) if o[4])
            self.assertTrue(all(o[0] == rail for o in out[first:]))
            self.assertFalse(any(o[4] for o in out[:first]))
        # up to 48 LSB beyond the rail the loop stays in range: clamped, LOCKED, OVR low
        self.assertEqual(ref.run([1023.0 + 47.0] * 60)[-1][1:], (1023, True, True, False))

    def test_slope_overrange(self):
        # one in-range result (zero slope), then an overrange on a 58 LSB a conversion ramp: p moves
        # 96, and the next result (632) fills the missed conversion with the mid-point (506 + 632) / 2
        lg = ref.IpLogic(holdoff=0, use_dither=False)
        lg.boundary(0)                                  # boundary 0: the end of reset
        ps, valid = [], []
        for x in (512.0, 570.0, 628.0, 686.0):
            ps.append(lg.p)
            lg.boundary(ref.flash(x, lg.p))
            valid.append(lg.dvalid)
        self.assertEqual(ps, [512, 506, 602, 2 * 632 - (506 + 632) // 2])
        self.assertEqual(valid, [True, False, True, True])
        # the same overrange at the rail is beyond full scale, not a slope: acquisition goes on
        lg = ref.IpLogic(holdoff=0, use_dither=False)
        lg.boundary(0)
        lg.p, lg.yh, lg.acq, lg.one = 1023, 1023, False, True
        lg.boundary(ref.flash(1300.0, 1023))
        self.assertEqual((lg.p, lg.ovr, lg.acq, lg.gap, lg.step), (1023, True, True, False, 128))

    def test_reset_mid_run(self):
        xs = [ref.sine(n, 400.0, 3e3, 1e6, 0.0) for n in range(200)]
        rst = [n == 90 for n in range(200)]
        out = ref.run(xs, rst=rst)
        self.assertEqual(out[90], (0, 0, False, False, False))
        self.assertTrue(out[89][2])
        self.assertEqual(out[91:], ref.run(xs[91:]))      # conversion 91 is conversion 0 again

    def test_en_low_high(self):
        xs = [ref.sine(n, 400.0, 3e3, 1e6, 0.0) for n in range(200)]
        en = [not 80 <= n < 85 for n in range(200)]
        out = ref.run(xs, en=en)
        self.assertTrue(out[79][2])
        # low from the boundary EN is seen low at, through the hold-off after it rises
        self.assertFalse(any(o[2] or o[3] or o[4] for o in out[80:85 + ref.HOLDOFF]))
        self.assertTrue(all(o[3] for o in out[85 + ref.HOLDOFF + 4:]))

    def test_reconstruction_error_in_range(self):
        for k in range(2000):
            p = 100 + (k * 7) % 800
            x = p - 47.9 + 95.8 * k / 2000.0
            c, under, over = ref.decode(ref.flash(x, p))
            self.assertFalse(under or over)
            self.assertLessEqual(abs(p + 12 * c - 42 - x), 6.0)


if __name__ == "__main__":
    unittest.main()
