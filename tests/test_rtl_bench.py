"""Tests of benches/rtl.py's own dump parsing and comparison."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import rtl  # noqa: E402


def dump_text(rows):
    return "".join("%d %d %d %d %d %d\n" % ((k,) + r) for k, r in enumerate(rows)) + "end %d\n" % len(rows)


class TestCompare(unittest.TestCase):

    def setUp(self):
        x = [1300.0] * 40 + [500.0] * 40
        rst = [k == 60 for k in range(80)]
        self.exp = rtl.expected(x, None, rst)

    def test_model_dump_no_mismatch(self):
        rows = rtl.parse_dump(dump_text(self.exp), len(self.exp))
        self.assertEqual(rtl.compare(rows, self.exp)[0], 0)

    def test_one_wrong_value(self):
        for field in range(5):
            rows = list(self.exp)
            r = list(rows[50])
            r[field] = 1 - r[field] if field >= 2 else r[field] ^ 1
            rows[50] = tuple(r)
            n, first = rtl.compare(rtl.parse_dump(dump_text(rows), len(rows)), self.exp)
            self.assertEqual(n, 1)
            self.assertEqual(first[0][0], 50)

    def test_garbled_line_fails(self):
        text = dump_text(self.exp).splitlines(keepends=True)
        for bad in ("50 512 x 1 0 0\n", "50 512 1023 1 0\n", "51 512 1023 1 0 0\n", "50 512 1023 2 0 0\n",
                    "\n"):
            with self.assertRaises(rtl.BenchError):
                rtl.parse_dump("".join(text[:50] + [bad] + text[51:]), len(self.exp))

    def test_short_dump_fails(self):
        with self.assertRaises(rtl.BenchError):
            rtl.parse_dump(dump_text(self.exp[:-1]), len(self.exp))
        with self.assertRaises(rtl.BenchError):
            rtl.parse_dump(dump_text(self.exp).replace("end", "nd"), len(self.exp))

    def test_reset_report(self):
        ok = "reset test: unknown output bits 2 of 37, wrong reset values 0\nreset test: done\n"
        self.assertEqual(rtl.reset_unknowns(ok), (2, 0))
        for bad in (ok.replace("reset test: done\n", ""), ok.replace(" 2 of", " x of"), ok + ok):
            with self.assertRaises(rtl.BenchError):
                rtl.reset_unknowns(bad)


class TestMissingTool(unittest.TestCase):

    def test_no_figures_without_icarus(self):
        with tempfile.TemporaryDirectory() as d:
            env = dict(os.environ, PATH=d, SIGNOFF_DIR=d)
            r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "rtl.py")], env=env,
                               capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("mismatches =", r.stdout)
        self.assertNotIn("reset_unknowns =", r.stdout)


if __name__ == "__main__":
    unittest.main()
