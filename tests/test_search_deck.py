"""Tests of the flash search deck's bench-side sources (benches/blocks.py search_deck).

The deck's SEL, W and BU lines are read back, evaluated at the fast mode's tick and run as the
search they describe against comparators with known trip points; meas.flash.thresholds must find
those trip points again.
"""
import os
import re
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blocks  # noqa: E402
from meas import flash  # noqa: E402

TICK = 62.5e-9
TCONV = 16 * TICK
NAMES = {"tick": TICK, "tconv": TCONV, "tr": blocks.EDGE, "n": 1e-9}


def value(tok):
    """A deck number or {expression} in tick, tconv and tr."""
    tok = tok.strip()
    if tok.startswith("{"):
        expr = re.sub(r"(\d)n\b", r"\1*n", tok[1:-1])
        return float(eval(expr, {}, NAMES))
    return float(re.sub(r"n$", "e-9", tok))


def tokens(body):
    return re.findall(r"\{[^}]*\}|[^\s{}]+", body)


def sources(deck):
    """{i: (sel PULSE values, W PWL (t, v), BU sense, BU divisor, comparator)} of every search."""
    out = {}
    for ln in deck.splitlines():
        m = re.match(r"VSEL(\d+) \S+ 0 PULSE\((.*)\)$", ln)
        if m:
            out.setdefault(int(m.group(1)), {})["sel"] = [value(t) for t in tokens(m.group(2))]
        m = re.match(r"VW(\d+) \S+ 0 PWL\((.*)\)$", ln)
        if m:
            v = [value(t) for t in tokens(m.group(2))]
            out.setdefault(int(m.group(1)), {})["w"] = (np.array(v[0::2]), np.array(v[1::2]))
        m = re.match(r"BU(\d+) 0 st\d+ I = v\(w\d+\)\*(-?1)\*tanh\(\(vdd/2 - v\(q(\d)\)\)/0\.03\)/\((.*)\)$",
                     ln)
        if m:
            out.setdefault(int(m.group(1)), {}).update(
                sense=int(m.group(2)), q=int(m.group(3)), div=value("{" + m.group(4) + "}"))
    return out


def pulse(p, t):
    v1, v2, td, tr, tf, pw, per = p
    x = (t - td) % per if t >= td else -1
    if x < 0 or x >= tr + pw + tf:
        return v1
    if x < tr:
        return v1 + (v2 - v1) * x / tr
    if x < tr + pw:
        return v2
    return v2 + (v1 - v2) * (x - tr - pw) / tf


def run(deck, trip, inverted=frozenset()):
    """Probes (comp, r, q) of the deck's searches against comparators that trip at `trip` (LSB);
    a comparator in `inverted` has its inputs crossed. r is read at each strobe, tick 14.5."""
    src = sources(deck)
    m = re.search(r"BR r 0 V = (.*)$", deck, re.M)
    starts = {int(i): float(s) for i, s in re.findall(r"v\(sel(\d+)\)\*\(([-0-9.e]+) \+ v\(st\d+\)\)",
                                                     m.group(1))}
    n = len(src)
    nconv = int(round(value(re.search(r"^\.tran 1n (\{[^}]*\})", deck, re.M).group(1)) / TCONV))
    st = np.zeros(n)
    comp, res, q = [], [], []
    for c in range(1, nconv):
        ts = c * TCONV + 14.5 * TICK
        r = sum(pulse(src[i]["sel"], ts) * (starts[i] + st[i]) for i in range(n))
        dec = [(r < trip[j]) if j in inverted else (r > trip[j]) for j in range(flash.N)]
        served = [i for i in range(n) if pulse(src[i]["sel"], ts) > 0.5]
        assert len(served) == 1, served
        i = served[0]
        comp.append(src[i]["q"])
        res.append(r)
        q.append(dec[src[i]["q"]])
        for k in range(n):
            tw, vw = src[k]["w"]
            lo, hi = c * TCONV, (c + 1) * TCONV
            inside = (tw >= lo) & (tw <= hi)
            area = np.trapezoid(vw[inside], tw[inside]) if inside.sum() > 1 else 0.0
            sign = -1.0 if dec[src[k]["q"]] else 1.0
            st[k] += area * src[k]["sense"] * sign / src[k]["div"]
    return np.array(comp), np.array(res), np.array(q)


class SearchDeck(unittest.TestCase):
    dev = np.array([0.37, -1.2, 2.5, 0.0, -0.04, 1.01, -3.3, 0.6, -2.05])

    def deck(self, searches, step0, nprobe):
        return blocks.search_deck(searches, step0, nprobe, *blocks.SEARCH_SETUPS[0])

    def test_no_jump_in_a_source(self):
        d = self.deck([(j, False) for j in range(9)], *blocks.NARROW)
        for ln in d.splitlines():
            if ln.startswith("B"):
                self.assertNotIn("floor", ln)
                self.assertNotIn("?", ln)
                self.assertNotIn("time", ln)

    def test_edges_on_stb_and_p2_edges(self):
        src = sources(self.deck([(j, False) for j in range(9)], *blocks.NARROW))
        tr = blocks.EDGE
        allowed = np.array([15.0 * TICK, 15.0 * TICK + tr, 15.5 * TICK, 15.5 * TICK + tr, 0.0])
        for s in src.values():
            tw = s["w"][0][1:]
            ph = tw - np.floor(tw / TCONV + 1e-9) * TCONV
            self.assertTrue(all(np.min(abs(allowed - x)) < 1e-15 for x in ph), ph / TICK)
            td = s["sel"][2]
            self.assertAlmostEqual((td % TCONV) / TICK, 15.5, places=9)
            self.assertAlmostEqual(s["sel"][3], tr)

    def test_known_thresholds(self):
        trip = 12.0 * (np.arange(9) - 4) + self.dev
        comp, r, q = run(self.deck([(j, False) for j in range(9)], *blocks.NARROW), trip)
        self.assertEqual(comp.size, 27)
        np.testing.assert_array_equal(comp, np.tile(np.arange(9), 3))
        rows = flash.thresholds(comp, r, 8 * r * 0.8 / 1023, q)
        for x, d in zip(rows, self.dev):
            self.assertEqual(x["status"], "ok", x)
            self.assertAlmostEqual(x["threshold_lsb"] - x["nominal_lsb"], d, delta=x["res_lsb"] + 1e-9)
            self.assertLessEqual(x["res_lsb"], 0.75 + 1e-9)

    def test_step_halves(self):
        comp, r, q = run(self.deck([(4, False)], 3.0, 4), [1e9] * 4 + [0.0] + [1e9] * 4)
        np.testing.assert_allclose(r, [0.0, 3.0, 1.5, 0.75], atol=1e-12)

    def test_offset_moves_every_probe(self):
        d = blocks.search_deck([(1, False), (6, False)], 3.0, 2, "trap", 1e-3, 0.1, 0.33)
        comp, r, q = run(d, 12.0 * (np.arange(9) - 4))
        np.testing.assert_allclose(r, [-35.67, 24.33, -35.67 - 3.0, 24.33 - 3.0], atol=1e-9)

    def test_inverted_search_finds_crossed_comparator(self):
        trip = 12.0 * (np.arange(9) - 4) + self.dev
        searches = [(j, inv) for j in (4, 6) for inv in (False, True)]
        comp, r, q = run(self.deck(searches, *blocks.WIDE), trip, inverted={4})
        turn = np.arange(r.size) % len(searches)
        for i, (j, inv) in enumerate(searches):
            sel = turn == i
            row = flash.thresholds(comp[sel], r[sel], 8 * r[sel], q[sel] != inv)[j]
            ok = (j == 4) == inv
            self.assertEqual(row["status"] == "ok", ok, (j, inv, row["status"]))
            if ok:
                self.assertAlmostEqual(row["threshold_lsb"], trip[j], delta=row["res_lsb"] + 1e-9)

    def test_no_search_fails(self):
        for args in (([], 3.0, 3), ([(4, False)], 3.0, 0), ([(4, False)], 0.0, 3)):
            with self.assertRaises(blocks.BlockError):
                self.deck(*args)


if __name__ == "__main__":
    unittest.main()
