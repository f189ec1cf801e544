"""benches/benchrun.py: stop detection, cost and printed figures on known logs."""
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchrun  # noqa: E402

STOP_LOG = ("doAnalyses: TRAN:  Timestep too small; time = 1.21925e-06, timestep = 6.51e-21: "
            "cause unrecorded.\nrun simulation(s) aborted\n")
RUSAGE = ("Total iterations = 2577\nTransient iterations = 22284\nTransient timepoints = 5290\n"
          "Accepted timepoints = 5290\nTransient analysis time = 165.059\n")


class StopTime(unittest.TestCase):
    def test_stop_read(self):
        self.assertAlmostEqual(benchrun.stop_time(STOP_LOG), 1.21925e-06, delta=1e-15)

    def test_clean_log(self):
        self.assertIsNone(benchrun.stop_time(RUSAGE))

    def test_stop_without_time_is_still_a_stop(self):
        t = benchrun.stop_time("Timestep too small\n")
        self.assertIsNotNone(t)


class Cost(unittest.TestCase):
    def test_known(self):
        c = benchrun.cost(RUSAGE)
        self.assertEqual(c["iterations"], 22284)
        self.assertEqual(c["timepoints"], 5290)
        self.assertAlmostEqual(c["seconds"], 165.059)

    def test_missing_fails(self):
        with self.assertRaises(benchrun.BenchError):
            benchrun.cost("Transient iterations = 10\n")


class Printed(unittest.TestCase):
    def test_values_in_order(self):
        self.assertEqual(benchrun.printed("b = 2\na = 1.5e-3\n", ["a", "b"], "x"), [1.5e-3, 2.0])

    def test_missing_or_nan_fails(self):
        with self.assertRaises(benchrun.BenchError):
            benchrun.printed("a = 1\n", ["a", "b"], "x")
        with self.assertRaises(benchrun.BenchError):
            benchrun.printed("a = nan\n", ["a"], "x")


class Env(unittest.TestCase):
    def test_unset_fails(self):
        os.environ.pop("SIGNOFF_NOKIT_TEST", None)
        with self.assertRaises(benchrun.BenchError):
            benchrun.env("SIGNOFF_NOKIT_TEST")

    def test_tick(self):
        self.assertAlmostEqual(benchrun.tick_s(1), 62.5e-9)
        self.assertAlmostEqual(benchrun.tick_s(0), 250e-9)


class Ngspice(unittest.TestCase):
    def test_a_stop_in_a_run_raises(self):
        with tempfile.TemporaryDirectory() as d:
            fake = os.path.join(d, "ngspice")
            with open(fake, "w") as f:
                f.write("#!/bin/sh\nprintf '%s' \"$STOPLOG\"\nexit 0\n")
            os.chmod(fake, 0o755)
            path = os.environ["PATH"]
            os.environ["PATH"] = d + os.pathsep + path
            os.environ["STOPLOG"] = STOP_LOG
            try:
                with self.assertRaises(benchrun.Stopped):
                    benchrun.ngspice(d, "deck", "title\n.end")
                os.environ["STOPLOG"] = RUSAGE
                self.assertIn("Transient timepoints", benchrun.ngspice(d, "deck", "title\n.end"))
            finally:
                os.environ["PATH"] = path
                del os.environ["STOPLOG"]
