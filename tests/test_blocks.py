"""Known-answer tests of the model's parameters from block runs (benches/blocks.py).

blocks.ngspice is replaced by tests/synth_blocks.py's stand-in: it writes the file each deck would
write (an ideal flash behind an ideal amplifier for the flash searches) and returns a canned log,
so no ngspice runs. Each figure is checked against the value the synthetic run was made with.
"""
import contextlib
import io
import json
import math
import os
import re
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import blocks  # noqa: E402
import synth_blocks as sb  # noqa: E402
from model import adc  # noqa: E402
from model.scale import GAIN, LSB_V  # noqa: E402

# bit weights of the two sides, LSB (each side's full scale 1023)
WP = [1.0125, 1.9810, 4.0270, 7.9640, 16.0580, 31.9020, 64.1210, 127.8930, 256.2870, 511.7545]
WN = [0.9875, 2.0230, 3.9710, 8.0420, 15.9340, 32.0860, 63.8650, 128.1670, 255.6930, 512.2315]
W_MEAN = [1.0000, 2.0020, 3.9990, 8.0030, 15.9960, 31.9940, 63.9930, 128.0300, 255.9900, 511.9930]

# thresholds at the amplifier's output, mV: nominal 75 (j - 4) plus these; comparator 6 crossed
DEV_MV = [9.3, -12.8, 6.1, 0.0, -3.4, 14.2, 8.7, 2.6, -11.5]
TH_MV = [75.0 * (j - 4) + d for j, d in enumerate(DEV_MV)]
CROSSED = 6
G = 7.9                         # settled residue gain
TAU_TICKS = 1.6                 # amplifier time constant: 100 ns fast, 400 ns low power

# sampled and amplification noise, V rms, as the two .noise analyses integrate them
NOISE_SAMPLED = 1.6e-4
NOISE_AMP_OUT = 1.0e-3
ONOISE = {"v(probe)": NOISE_SAMPLED, "v(out)": NOISE_AMP_OUT}


def last_step(step0, nprobe):
    """A search's resolution: the bracket of its probes is at most twice its last step wide."""
    return step0 / 2 ** (nprobe - 1)


def bu_searches(deck):
    """(comparator, inverted) of every search in a search deck."""
    return sorted((int(q), s == "-1") for s, q in
                  re.findall(r"^BU\d+ 0 st\d+ I = v\(w\d+\)\*(-?1)\*tanh\(\(vdd/2 - v\(q(\d)\)", deck, re.M))


class Folder(unittest.TestCase):
    def setUp(self):
        self._dir = tempfile.TemporaryDirectory()
        self.run_dir = self._dir.name
        blocks.RERUNS = 0

    def tearDown(self):
        self._dir.cleanup()
        blocks.RERUNS = 0

    def with_ngspice(self, stand_in):
        p = mock.patch.object(blocks, "ngspice", stand_in)
        p.start()
        self.addCleanup(p.stop)
        return stand_in


# ---- DAC
class DacWeights(Folder):
    def test_mean_of_both_sides(self):
        ng = self.with_ngspice(sb.Ngspice(array=sb.array_log(WP, WN)))
        w = blocks.dac_weights(self.run_dir)
        self.assertEqual(len(w), 10)
        for k, (got, want) in enumerate(zip(w, W_MEAN)):
            self.assertAlmostEqual(got, want, delta=1e-6, msg=f"bit {k}")
        # the deck is array.sp without its title, $ROOT filled in
        (name, deck), = ng.calls
        self.assertEqual(name, "array")
        self.assertIn("print wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wp9", deck)
        self.assertNotIn("$ROOT", deck)

    def test_a_missing_weight_fails(self):
        log = sb.array_log(WP, WN).replace("wn7 =", "wn7x =")
        self.with_ngspice(sb.Ngspice(array=log))
        with self.assertRaisesRegex(blocks.BlockError, "wn7"):
            blocks.dac_weights(self.run_dir)


# ---- flash
class FlashSearch(unittest.TestCase):
    """Nine thresholds off nominal, comparator 6 crossed: the narrow search finds eight, the wide
    one the crossed comparator in the inverted sense. One run a class, read by every test."""
    th_mv, crossed, speed = TH_MV, {CROSSED}, 1

    @classmethod
    def setUpClass(cls):
        cls._dir = tempfile.TemporaryDirectory()
        cls.core = sb.Flash(cls.th_mv, crossed=cls.crossed, gain=G, tau_ticks=TAU_TICKS, speed=cls.speed)
        cls.ng = sb.Ngspice(flash=cls.core)
        with mock.patch.object(blocks, "ngspice", cls.ng):
            cls.out = blocks.flash_search(cls._dir.name)

    @classmethod
    def tearDownClass(cls):
        cls._dir.cleanup()

    def test_thresholds(self):
        th_mv, th_lsb, inverted, _, _ = self.out
        gs = self.core.gain_strobe()
        for j in range(9):
            wide = j in self.outside()
            res = last_step(*(blocks.WIDE if wide else blocks.NARROW))
            self.assertAlmostEqual(th_lsb[j], self.core.trip_lsb(j), delta=res + 1e-9, msg=f"q{j}")
            self.assertAlmostEqual(th_mv[j], self.th_mv[j], delta=1e3 * gs * LSB_V * res + 1e-6,
                                   msg=f"q{j}")
            # exactly the middle of the bracket the run's own probes make
            lo, hi = self.bracket(j, "flash_wide" if wide else "flash", inverted[j])
            self.assertAlmostEqual(th_lsb[j], 0.5 * (lo[0] + hi[0]), delta=1e-6, msg=f"q{j}")
            self.assertAlmostEqual(th_mv[j], 500 * (lo[1] + hi[1]), delta=1e-4, msg=f"q{j}")

    def test_inverted_flags(self):
        _, _, inverted, _, _ = self.out
        self.assertEqual(inverted, [j in self.crossed for j in range(9)])
        self.assertTrue(all(type(x) is bool for x in inverted))

    def test_wide_search_only_outside_the_narrow_one(self):
        names = [n for n, _ in self.ng.calls]
        self.assertEqual(names, ["flash", "flash_wide"])
        self.assertEqual(bu_searches(self.ng.calls[0][1]), [(j, False) for j in range(9)])
        self.assertEqual(bu_searches(self.ng.calls[1][1]),
                         [(j, s) for j in self.outside() for s in (False, True)])

    def test_gain_at_the_strobe(self):
        gain = self.out[3]
        self.assertAlmostEqual(gain / self.core.gain_strobe(), 1.0, delta=1e-6)
        self.assertLess(self.core.gain_strobe(), 0.99 * G)       # the strobe is 1.3 % short

    def test_settling(self):
        settle_ns = self.out[4]
        self.assertAlmostEqual(settle_ns, 1e9 * self.core.settle_s(), delta=1e9 * self.core.dt)

    # the answers' own bookkeeping
    def outside(self):
        """Comparators whose trip lies outside the narrow search's reach, or that are crossed."""
        reach = sum(blocks.NARROW[0] / 2 ** m for m in range(blocks.NARROW[1] - 1))
        return [j for j in range(9) if j in self.crossed
                or abs(self.core.trip_lsb(j) - 12 * (j - 4)) >= reach]

    def bracket(self, j, name, inv):
        """(r, vod) of the highest probe read 0 and the lowest read 1, decisions negated for an
        inverted search, from the probes the stand-in made."""
        run = self.core.runs[name]
        sel = run["comp"] == j
        if name == "flash_wide":
            searches = [(int(q), s) for q, s in bu_searches_in_order(run["deck"])]
            turn = np.arange(run["r"].size) % len(searches)
            sel = turn == searches.index((j, inv))
        r, v, q = run["r"][sel], run["vod"][sel], run["q"][sel] != inv
        lo, hi = np.argmax(np.where(~q, r, -np.inf)), np.argmin(np.where(q, r, np.inf))
        return (r[lo], v[lo]), (r[hi], v[hi])


def bu_searches_in_order(deck):
    """(comparator, inverted) of a parsed search deck's searches in their order."""
    return [(deck.bu[i][0], deck.bu[i][1] == -1) for i in range(deck.n)]


class FlashSearchLowPower(FlashSearch):
    speed = 0


class FlashSearchFarThreshold(FlashSearch):
    """Comparator 2 nine LSB high and 6 crossed: both go to the wide search."""
    th_mv = [x + (55.0 if j == 2 else 0.0) for j, x in enumerate(TH_MV)]

    def test_far_one_outside(self):
        self.assertEqual(self.outside(), [2, CROSSED])
        self.assertEqual(self.out[2], [j == CROSSED for j in range(9)])


class FlashSearchSlowSide(Folder):
    def test_settling_of_the_slower_end(self):
        # negative outputs settle slower: settle_ns is the worse of the largest residues either side
        core = sb.Flash(TH_MV, crossed={CROSSED}, gain=G, tau_ticks=1.2, tau_neg_ticks=TAU_TICKS)
        self.with_ngspice(sb.Ngspice(flash=core))
        settle_ns = blocks.flash_search(self.run_dir)[4]
        self.assertAlmostEqual(settle_ns, 1e9 * core.settle_s(core.tau_neg), delta=1e9 * core.dt)
        self.assertGreater(core.settle_s(core.tau_neg) - core.settle_s(core.tau), 20 * core.dt)


class FlashSearchDead(Folder):
    def test_a_comparator_that_never_fires_fails(self):
        th = list(TH_MV)
        th[3] = 5000.0
        self.with_ngspice(sb.Ngspice(flash=sb.Flash(th, gain=G, tau_ticks=TAU_TICKS)))
        with self.assertRaisesRegex(blocks.BlockError, r"q3 above"):
            blocks.flash_search(self.run_dir)


class SearchStops(Folder):
    """search(): a stop runs the next set-up and counts RERUNS; a stop on the last fails."""

    def stand_in(self, stops):
        core = sb.Flash(TH_MV, crossed={CROSSED}, gain=G, tau_ticks=TAU_TICKS)

        def stop(name, deck, k):
            return name == "flash" and k < stops
        return core, self.with_ngspice(sb.Ngspice(flash=core, stop=stop))

    def test_stop_on_the_first_set_up(self):
        core, ng = self.stand_in(1)
        err = io.StringIO()
        with contextlib.redirect_stderr(err):
            th_mv, th_lsb, inverted, gain, settle_ns = blocks.flash_search(self.run_dir)
        self.assertEqual(blocks.RERUNS, 1)
        self.assertIn(f"runs again with set-up {blocks.SEARCH_SETUPS[1]}", err.getvalue())
        self.assertEqual([n for n, _ in ng.calls], ["flash", "flash", "flash_wide"])
        self.assertIn(".options method=gear reltol=0.001", ng.calls[0][1])
        self.assertIn(".options method=trap reltol=0.001", ng.calls[1][1])
        with open(os.path.join(self.run_dir, "flash_stopped0.log")) as f:
            self.assertEqual(f.read(), sb.STOP_LOG)
        self.assertEqual(inverted, [j == CROSSED for j in range(9)])
        for j in range(9):
            self.assertAlmostEqual(th_lsb[j], core.trip_lsb(j), delta=0.75 + 1e-9)
        self.assertAlmostEqual(gain / core.gain_strobe(), 1.0, delta=1e-6)

    def test_stops_on_two_set_ups_move_the_probes(self):
        core, ng = self.stand_in(2)
        with contextlib.redirect_stderr(io.StringIO()):
            _, th_lsb, _, _, _ = blocks.flash_search(self.run_dir)
        self.assertEqual(blocks.RERUNS, 2)
        d = sb.SearchDeck(ng.calls[2][1], 1)
        self.assertEqual(d.method, ("gear", "0.001"))
        for i in range(9):
            self.assertAlmostEqual(d.start[i], 12 * (i - 4) + blocks.SEARCH_SETUPS[2][3], delta=1e-9)
        for j in range(9):
            self.assertAlmostEqual(th_lsb[j], core.trip_lsb(j), delta=0.75 + 1e-9)

    def test_stop_on_every_set_up_fails(self):
        _, ng = self.stand_in(len(blocks.SEARCH_SETUPS))
        with self.assertRaises(blocks.Stopped), contextlib.redirect_stderr(io.StringIO()):
            blocks.search(self.run_dir, "flash", [(j, False) for j in range(9)], *blocks.NARROW)
        self.assertEqual(len(ng.calls), len(blocks.SEARCH_SETUPS))
        self.assertEqual(blocks.RERUNS, len(blocks.SEARCH_SETUPS) - 1)
        for k, (method, reltol, _, offset) in enumerate(blocks.SEARCH_SETUPS):
            d = sb.SearchDeck(ng.calls[k][1], 1)
            self.assertEqual(d.method, (method, f"{reltol:g}"))
            self.assertAlmostEqual(d.start[0], -48 + offset, delta=1e-9)
            self.assertTrue(os.path.exists(os.path.join(self.run_dir, f"flash_stopped{k}.log")))


# ---- noise
class NoiseLsb(Folder):
    weights = W_MEAN

    def test_canned_log(self):
        log = ("noise_sampled_v = 1.60000000e-04\nnoise_amp_out_v = 1.00000000e-03\n"
               "noise_v = 2.00000000e-04\n")
        self.with_ngspice(sb.Ngspice(noise=log))
        nl = blocks.noise_lsb(self.run_dir, self.weights)
        self.assertEqual(nl, 2.0e-4 / LSB_V)
        self.assertAlmostEqual(nl, 2.0e-4 * 1023 / 0.8, delta=1e-12)      # 0.25575 LSB

    def test_amplifier_noise_over_the_gain(self):
        self.with_ngspice(sb.Ngspice(noise=sb.Noise(ONOISE)))
        nl = blocks.noise_lsb(self.run_dir, self.weights)
        want = math.hypot(NOISE_SAMPLED, NOISE_AMP_OUT / 8.0) / (0.8 / 1023)
        self.assertAlmostEqual(nl, want, delta=1e-6)
        self.assertAlmostEqual(nl, 0.259637, delta=1e-6)
        self.assertEqual(GAIN, 8.0)

    def test_probe_weighs_each_bit_as_the_array(self):
        deck = blocks.noise_deck(self.weights)
        probe = re.search(r"^BPROBE probe 0 V = (.*)$", deck, re.M).group(1)
        terms = re.findall(r"([0-9.]+)\*\(v\(xcore\.bp(\d)\) - v\(xcore\.sp\) - v\(xcore\.bn(\d)\) "
                           r"\+ v\(xcore\.sn\)\)", probe)
        self.assertEqual(len(terms), 10)
        self.assertEqual(probe.count("v(xcore.bp"), 10)
        wsum = sum(self.weights)
        for k, (c, p, n) in enumerate(terms):
            self.assertEqual((int(p), int(n)), (k, k))
            self.assertAlmostEqual(float(c), self.weights[k] / wsum, delta=5e-7)
        self.assertAlmostEqual(sum(float(c) for c, _, _ in terms), 1.0, delta=1e-5)
        # the probe's analysis is the first (noise2), the output's the second (noise4)
        self.assertLess(deck.index("noise v(probe) vinp"), deck.index("alter @vph[dc] = 1"))
        self.assertLess(deck.index("alter @vph[dc] = 1"), deck.index("noise v(out) vinp"))

    def test_stop_runs_the_next_options(self):
        ng = self.with_ngspice(sb.Ngspice(noise=sb.Noise(ONOISE),
                                          stop=lambda n, d, k: k == 0))
        with contextlib.redirect_stderr(io.StringIO()):
            nl = blocks.noise_lsb(self.run_dir, self.weights)
        self.assertAlmostEqual(nl, 0.259637, delta=1e-6)
        self.assertEqual(len(ng.calls), 2)
        self.assertIn(blocks.NOISE_OPTIONS[1] + "\n.control", ng.calls[1][1])
        self.assertTrue(os.path.exists(os.path.join(self.run_dir, "noise_stopped0.log")))

    def test_stop_on_every_option_fails(self):
        self.with_ngspice(sb.Ngspice(noise=sb.Noise(ONOISE),
                                     stop=lambda n, d, k: True))
        with self.assertRaises(blocks.Stopped), contextlib.redirect_stderr(io.StringIO()):
            blocks.noise_lsb(self.run_dir, self.weights)

    def test_missing_figure_fails(self):
        self.with_ngspice(sb.Ngspice(noise="noise_sampled_v = 1.6e-04\n"))
        with self.assertRaisesRegex(blocks.BlockError, "noise_v"):
            blocks.noise_lsb(self.run_dir, self.weights)


# ---- the parameter file
class Parameters(Folder):
    def test_params_json(self):
        for speed, fs, t_amp in ((1, 1e6, 437.5), (0, 250e3, 1750.0)):
            with self.subTest(speed=speed), tempfile.TemporaryDirectory() as run:
                blocks.RERUNS = 0
                core = sb.Flash(TH_MV, crossed={CROSSED}, gain=G, tau_ticks=TAU_TICKS, speed=speed)
                ng = sb.Ngspice(flash=core, array=sb.array_log(WP, WN),
                                noise=sb.Noise(ONOISE))
                with mock.patch.object(blocks, "ngspice", ng):
                    ret, th_lsb = blocks.parameters(run, speed, "tt", 3)
                p = adc.load_params(os.path.join(run, "params.json"))
                with open(os.path.join(run, "params.json")) as f:
                    self.assertEqual(json.load(f), ret)
                self.assertEqual([n for n, _ in ng.calls], ["array", "flash", "flash_wide", "noise"])
                self.assertEqual((p["corner"], p["sample"], p["speed"]), ("tt", 3, speed))
                self.assertAlmostEqual(p["fs_hz"], fs, delta=1e-6)
                self.assertAlmostEqual(p["t_amp_ns"], t_amp, delta=1e-9)
                self.assertEqual(p["vr_v"], 0.4)
                settle_ns = 1e9 * core.settle_s()
                self.assertAlmostEqual(p["res_settle_ns"], settle_ns, delta=1e9 * core.dt)
                # the gain at the strobe over the settling factor the model applies
                factor = 1 - math.exp(-t_amp * math.log(200) / settle_ns)
                self.assertAlmostEqual(p["res_gain"] / (core.gain_strobe() / factor), 1.0, delta=1e-6)
                self.assertAlmostEqual(adc.settle_factor(p["t_amp_ns"], p["res_settle_ns"]), factor,
                                       delta=1e-6)
                self.assertAlmostEqual(p["res_gain"] * factor / core.gain_strobe(), 1.0, delta=1e-6)
                for k, want in enumerate(W_MEAN):
                    self.assertAlmostEqual(p["dac_weights_lsb"][k], want, delta=1e-6)
                self.assertEqual(p["inverted"], [j == CROSSED for j in range(9)])
                for j in range(9):
                    self.assertAlmostEqual(p["thresholds_mv"][j], TH_MV[j],
                                           delta=1e3 * core.gain_strobe() * LSB_V * 0.75 + 1e-6)
                    self.assertAlmostEqual(th_lsb[j], core.trip_lsb(j), delta=0.75 + 1e-9)
                self.assertAlmostEqual(p["noise_lsb_rms"], 0.259637, delta=1e-6)
                self.assertEqual(p["noise_note"], blocks.NOISE_NOTE)
                self.assertIn("corner tt, sample 3", p["source"])
                # the model's input-referred thresholds are the measured ones
                np.testing.assert_allclose(adc.input_thresholds_lsb(p),
                                           [core.trip_lsb(j) for j in range(9)],
                                           atol=0.75 + 1e-9)


if __name__ == "__main__":
    unittest.main()
