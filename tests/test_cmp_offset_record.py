"""tools/cmp_offset_record.py: the sigma's upper bound and the reading of run folders."""
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import cmp_offset_record as rec  # noqa: E402


class Record(unittest.TestCase):
    def test_chi_square_quantile(self):
        # tables: 17.708 (k 29), 77.929 (k 100)
        self.assertAlmostEqual(rec.chi2_quantile(0.05, 29), 17.708, delta=0.02)
        self.assertAlmostEqual(rec.chi2_quantile(0.05, 100), 77.929, delta=0.02)

    def test_upper_bound_of_thirty_samples(self):
        # 7.34 mV over 30 samples: one-sided 95% upper bound 9.4 mV
        v = [7.34 * x for x in (-1, 1) * 15]
        mean, sigma, upper = rec.summary(v)
        self.assertAlmostEqual(upper / sigma, 1.2798, delta=0.002)

    def test_a_sample_with_no_offset_reads_none(self):
        with tempfile.TemporaryDirectory() as d:
            for n, log in ((1, "offset_mv           =  -3.33835e+00\n"), (2, "offset_v failed!\n")):
                run = os.path.join(d, "spec", "comparator", f"tt_sample_{n}")
                os.makedirs(run)
                for name, text in (("run.sp", f".option seed={n} method=gear\n"), ("run.log", log)):
                    with open(os.path.join(run, name), "w") as f:
                        f.write(text)
            self.assertEqual(rec.samples(d), [(1, 1, -3.33835), (2, 2, None)])


if __name__ == "__main__":
    unittest.main()
