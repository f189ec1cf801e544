"""The comparator bench's offset search on stand-in comparators (benches/comparator.sp).

The deck runs in plain ngspice with the cell, the ladder and the kit's parasitic cap replaced by an
ideal comparator that samples VOP - VON while STB is high and trips at a known offset. A search
with a trip point inside its range must find it within its last step; a dead comparator, one stuck
high and one whose trip point lies beyond the range must leave offset_mv without a value.
"""
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "comparator.sp")
LAST_STEP_MV = 16 / 2 ** 9


def stand_in(q):
    """The bench deck with the cell replaced by an ideal sampling comparator whose Q is q."""
    out = []
    with open(DECK) as f:
        deck = f.read()
    for ln in deck.splitlines():
        if re.match(r"(XLAD|XCW|XDUT|XN\d[PN])\b", ln):
            continue
        if ln.strip().lower() == ".end":
            break
        out.append(ln)
    out[1:1] = [".param vdd=1.2"]
    out += [
        "VL16 l16 0 0.6",
        "BDIF vdif 0 V = v(vop) - v(von)",
        "SH vdif hold stb 0 swh",
        ".model swh sw vt=0.6 vh=0 ron=10 roff=1e15",
        "CH hold 0 1p",
        f"BQ q 0 V = {q}",
        ".end",
    ]
    return "\n".join(out) + "\n"


def run(q):
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "bench.sp")
        with open(path, "w") as f:
            f.write(stand_in(q))
        r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True, timeout=120)
    m = re.search(r"^offset_mv\s*=\s*([-+0-9.eE]+)\s*$", r.stdout, re.M)
    return (float(m.group(1)) if m else None), r.stdout + r.stderr


class ComparatorSearch(unittest.TestCase):
    def setUp(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is needed by this test")

    def test_finds_a_trip_point_inside_the_range(self):
        for off_mv in (-5.4, 0.7, 12.3, 31.0):
            got, log = run(f"v(hold) > {off_mv}m ? 1.2 : 0")
            self.assertIsNotNone(got, log)
            self.assertLessEqual(abs(got - off_mv), LAST_STEP_MV, (off_mv, got))

    def test_no_value_when_the_search_ends_at_either_end(self):
        for q in ("0", "1.2", "v(hold) > 40m ? 1.2 : 0", "v(hold) > -40m ? 1.2 : 0"):
            got, log = run(q)
            self.assertIsNone(got, (q, got))
            self.assertRegex(log.lower(), r"offset_v.*fail|fail.*offset_v", q)


if __name__ == "__main__":
    unittest.main()
