"""tools/ci_cost.py on a synthetic run tree with known times."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import ci_cost  # noqa: E402


def touch(path, t, text="x"):
    with open(path, "w") as f:
        f.write(text)
    os.utime(path, (t, t))


class CiCost(unittest.TestCase):
    def test_known_times(self):
        with tempfile.TemporaryDirectory() as d:
            for bench, run, secs, log in (("converter", "tt_speed_1.0", 600, "err_max_lsb = 6\nreruns = 0\n"),
                                          ("converter", "tt_speed_0.0", 900, "reruns = 1\nerr_max_lsb = 6\nflash_reruns = 1\n"),
                                          ("residue", "tt_speed_1.0", 60, "gain = 8\n")):
                r = os.path.join(d, "spec", bench, run)
                os.makedirs(r)
                touch(os.path.join(r, "command.log.cmd"), 1000.0)
                touch(os.path.join(r, "post.log.cmd"), 1000.0 + secs - 1)
                touch(os.path.join(r, "command.log"), 1000.0 + secs, log)
            got = {(b, n): (s, c) for b, n, s, c in ci_cost.runs(d)}
            self.assertAlmostEqual(got[("converter", "tt_speed_0.0")][0], 900.0)
            self.assertEqual(got[("converter", "tt_speed_0.0")][1], 2)
            self.assertEqual(got[("converter", "tt_speed_1.0")][1], 0)
            self.assertAlmostEqual(got[("residue", "tt_speed_1.0")][0], 60.0)
            self.assertIsNone(got[("residue", "tt_speed_1.0")][1])
            out = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "ci_cost.py"), d],
                                 capture_output=True, text=True, check=True).stdout
            self.assertIn("converter,2,25.0,15.0,2", out)
            self.assertIn("residue,1,1.0,1.0,-", out)
            self.assertIn("all,3,26.0,15.0,2", out)

    def test_empty_tree_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "ci_cost.py"), d],
                               capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("no run folders", r.stderr)


if __name__ == "__main__":
    unittest.main()
