"""tools/crossings.py: reading signoff sim's printout against the included rows."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings  # noqa: E402

ROWS = [
    {"name": "res_gain", "figure": "residue.gain", "min": 7.6, "max": 8.4, "unit": "V/V", "at": {"speed": [0, 1]}},
    {"name": "res_settle_fast", "figure": "residue.settle_ns", "max": 400, "unit": "ns", "at": {"speed": 1}},
    {"name": "res_settle_lp", "figure": "residue.settle_ns", "max": 1600, "unit": "ns", "at": {"speed": 0}},
    {"name": "cmp_offset", "figure": "comparator.offset_mv", "max": 8, "unit": "mV", "samples": 30,
     "statistic": "sigma"},
    {"name": "track", "figure": "converter.err_max_lsb", "max": 12, "at": {"speed": [0, 1]}},
]
BENCHES = ["residue", "comparator"]

PRINTOUT = """\
residue ff_hot_lv speed=0: tranpoints=1.2e+04, gain=7.91, settle_ns=812.5
residue ff_hot_lv speed=1: tranpoints=9000, gain=7.5, settle_ns=290.25, vocm_mv=3.1
comparator ff_hot_lv: offset_v=-0.0031, offset_mv=-3.1
row res_gain, missed on the schematic: 7.5 V/V (7.6 to 8.4) at ff_hot_lv speed=1
Not a sign-off. Schematic of ip_ota; runs in build/signoff/x/spec
"""


def by_key(lines):
    return {(b, c, f): (v, p) for b, c, f, v, _, p in lines}


class Crossings(unittest.TestCase):
    def test_known_answer(self):
        lines, failed = crossings.record(crossings.parse(PRINTOUT), ROWS, ["ff_hot_lv"], BENCHES)
        got = by_key(lines)
        self.assertEqual(len(lines), 5)  # gain x2, settle x2, offset; the converter row is not these benches'
        self.assertEqual(got[("residue speed=0", "ff_hot_lv", "gain")], ("7.91", "pass"))
        self.assertEqual(got[("residue speed=1", "ff_hot_lv", "gain")], ("7.5", "FAIL"))
        self.assertEqual(got[("residue speed=1", "ff_hot_lv", "settle_ns")], ("290.25", "pass"))
        self.assertEqual(got[("residue speed=0", "ff_hot_lv", "settle_ns")], ("812.5", "pass"))
        self.assertEqual(got[("comparator", "ff_hot_lv", "offset_mv")], ("-3.1", "pass"))
        self.assertEqual(failed, 1)

    def test_missing_figure_fails(self):
        text = PRINTOUT.replace(", settle_ns=290.25", "")
        got = by_key(crossings.record(crossings.parse(text), ROWS, ["ff_hot_lv"], BENCHES)[0])
        self.assertEqual(got[("residue speed=1", "ff_hot_lv", "settle_ns")], ("not printed", "FAIL"))

    def test_failed_and_missing_runs_fail(self):
        text = PRINTOUT.replace("comparator ff_hot_lv: offset_v=-0.0031, offset_mv=-3.1",
                                "comparator ff_hot_lv: ngspice: timestep too small; see x/run.log")
        lines, failed = crossings.record(crossings.parse(text), ROWS, ["ff_hot_lv", "ss_cold"], BENCHES)
        got = by_key(lines)
        self.assertTrue(got[("comparator", "ff_hot_lv", "offset_mv")][0].startswith("run failed: ngspice"))
        self.assertEqual(got[("residue speed=0", "ss_cold", "gain")], ("not run", "FAIL"))
        self.assertEqual(failed, 1 + 1 + 5)

    def test_repeated_figure_judged_at_both_ends(self):
        text = PRINTOUT.replace("gain=7.91", "gain=7.91..8.5").replace("none", "")
        text += "residue ss_cold speed=0: gain=none, settle_ns=700\n"
        got = by_key(crossings.record(crossings.parse(text), ROWS, ["ff_hot_lv", "ss_cold"], BENCHES)[0])
        self.assertEqual(got[("residue speed=0", "ff_hot_lv", "gain")], ("7.91..8.5", "FAIL"))
        self.assertEqual(got[("residue speed=0", "ss_cold", "gain")], ("not a number", "FAIL"))
        self.assertEqual(got[("residue speed=0", "ss_cold", "settle_ns")], ("700", "pass"))

    def test_nominal_offset_judged_by_magnitude(self):
        text = PRINTOUT.replace("offset_mv=-3.1", "offset_mv=-9.5")
        got = by_key(crossings.record(crossings.parse(text), ROWS, ["ff_hot_lv"], BENCHES)[0])
        self.assertEqual(got[("comparator", "ff_hot_lv", "offset_mv")], ("-9.5", "FAIL"))

    def test_table_exits_nonzero_on_failure(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "sim.out")
            with open(path, "w") as f:
                f.write(PRINTOUT)
            r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "crossings.py"), "table", path,
                                "--config", "signoff/initpredict.limits.toml", "--corners", "ff_hot_lv",
                                "--benches", "residue,comparator"], capture_output=True, text=True, cwd=ROOT)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("residue speed=1,ff_hot_lv,gain,7.5,7.6 to 8.4 V/V,FAIL", r.stdout)


if __name__ == "__main__":
    unittest.main()
