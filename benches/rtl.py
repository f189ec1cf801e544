"""Bench rtl: ip_logic in Icarus against model/logic_ref.py, conversion by conversion, and its reset test.

Prints mismatches = N (conversions where D, DOUT, DVALID, LOCKED or OVR differ, over every case) and
reset_unknowns = N (output bits x or z after a reset). Works in $SIGNOFF_DIR, else build/rtl.
"""

import math
import os
import re
import shutil
import struct
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import logic_ref as ref  # noqa: E402

TB = os.path.join(ROOT, "tests", "rtl", "tb_rtl.sv")
RTL = os.path.join(ROOT, "rtl", "ip_logic.sv")
FS = 1e6
AMP = 511.5 * 10.0 ** (-1.0 / 20.0)            # -1 dBFS
FIELDS = ("D", "DOUT", "DVALID", "LOCKED", "OVR")
TIMEOUT = 120                                  # s, one vvp run


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- cases
def sine_case(n, f, ph=0.0, n0=0):
    return [ref.sine(k, AMP, f, FS, ph, n0) for k in range(n)]


def cases():
    """name: (x, en, rst), a conversion each. The band edge is 20 kHz at 1 MS/s, the same 50
    conversions a cycle as 5 kHz at 250 kS/s."""
    h = ref.HOLDOFF
    c = {}
    n = 200
    c["lock_dc_code_1"] = ([1.0] * n, None, None)
    c["lock_dc_code_1022"] = ([1022.0] * n, None, None)
    c["lock_sine_peak"] = (sine_case(n, 20e3, math.pi / 2, h), None, None)
    c["slow_sine"] = (sine_case(400, 2.5e3), None, None)
    c["band_edge_sine"] = (sine_case(300, 20e3), None, None)
    # beyond either end for a while (up to 48 LSB beyond is still in range at the rail), then back
    x = sine_case(400, 2.5e3)
    for k in range(60, 120):
        x[k] = 1023.0 + 300.0
    for k in range(160, 164):
        x[k] = 1023.0 + 30.0
    for k in range(200, 210):
        x[k] = 1023.0 + 60.0
    for k in range(210, 240):
        x[k] = 1000.0
    c["overrange_top"] = (x, None, None)
    x = sine_case(400, 2.5e3, math.pi)
    for k in range(60, 120):
        x[k] = -300.0
    for k in range(160, 164):
        x[k] = -30.0
    for k in range(200, 210):
        x[k] = -60.0
    for k in range(210, 240):
        x[k] = 23.0
    c["overrange_bottom"] = (x, None, None)
    # a band-edge sine from the phase where one result's zero slope overruns, and outliers on its
    # steep parts: slope overranges, each followed by the gap's in-range result (mid-point history)
    x = sine_case(400, 20e3, math.radians(303), h)
    for i, k in enumerate(range(60, 400, 23)):
        x[k] += 300.0 if i % 2 else -300.0
    c["steep_reacquire"] = (x, None, None)
    # one in-range result, then at once beyond full scale (rail, not slope) or a step (a slope
    # overrange whose gap overranges too)
    x = [511.5] * (h + 10)
    for _ in range(6):
        x += [1300.0] * 3 + [1029.0] + [1300.0] * 3 + [1029.0] * 6 + [1300.0] * 3 + [1029.0, 1300.0] + [500.0] * 8
    for _ in range(6):
        x += [-300.0] * 3 + [-6.0] + [-300.0] * 3 + [-6.0] * 6 + [-300.0] * 3 + [-6.0, -300.0] + [500.0] * 8
    for i in range(8):
        x += [200.0] * 12 + [456.0 + 3 * i] + [800.0] * 10
    c["after_one_result"] = (x, None, None)
    # EN low and high again while tracking, and while OVR is high
    x = sine_case(300, 3e3)
    en = [True] * 300
    for k in range(80, 85):
        en[k] = False
    for k in range(200, 260):
        x[k] = 1200.0
    for k in range(240, 242):
        en[k] = False
    c["en_low_high"] = (x, en, None)
    # RST_N low and high while tracking, while OVR is high, and with EN low at the release
    x = sine_case(300, 3e3)
    en = [True] * 300
    rst = [False] * 300
    rst[70] = True
    for k in range(130, 200):
        x[k] = -200.0
    rst[180] = True
    rst[240] = True
    en[240] = False
    c["rst_low_high"] = (x, en, rst)
    return c


def write_stim(path, x, en, rst):
    with open(path, "w") as f:
        f.write("%d\n" % len(x))
        for k, v in enumerate(x):
            f.write("%d %s %d %d\n" % (k, struct.pack(">d", v).hex(), 1 if en is None else int(en[k]),
                                       0 if rst is None else int(rst[k])))


# ---------------------------------------------------------------- dump and comparison
def parse_dump(text, nconv):
    """Rows (D, DOUT, DVALID, LOCKED, OVR) of a dump: one line a conversion in order, then 'end N'.
    Anything else is an error."""
    lines = text.splitlines()
    if len(lines) != nconv + 1 or lines[-1].split() != ["end", str(nconv)]:
        raise BenchError("dump: %d lines, %d conversions and an end line expected" % (len(lines), nconv))
    rows = []
    for k, line in enumerate(lines[:-1]):
        w = line.split()
        if len(w) != 6 or not all(t.isdigit() for t in w) or int(w[0]) != k:
            raise BenchError("dump line %d does not parse: %r" % (k + 1, line))
        v = [int(t) for t in w[1:]]
        if v[0] > 1023 or v[1] > 1023 or max(v[2:]) > 1:
            raise BenchError("dump line %d out of range: %r" % (k + 1, line))
        rows.append(tuple(v))
    return rows


def expected(x, en, rst):
    return [(d, dout, int(dv), int(lk), int(ov)) for d, dout, dv, lk, ov in ref.run(x, en=en, rst=rst)]


def compare(rows, exp):
    """Conversions where any field differs, and the first few differences."""
    if len(rows) != len(exp):
        raise BenchError("%d conversions dumped, %d expected" % (len(rows), len(exp)))
    bad = [(k, r, e) for k, (r, e) in enumerate(zip(rows, exp)) if r != e]
    return len(bad), bad[:3]


def describe(k, r, e):
    diff = ", ".join("%s %d (model %d)" % (f, a, b) for f, a, b in zip(FIELDS, r, e) if a != b)
    return "conversion %d: %s" % (k, diff)


# ---------------------------------------------------------------- runs
def vvp(vvp_file, args, cwd):
    try:
        done = subprocess.run(["vvp", "-n", vvp_file, *args], cwd=cwd, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError("vvp %s: no end in %d s" % (" ".join(args), TIMEOUT))
    if done.returncode != 0:
        raise BenchError("vvp %s: exit %d\n%s%s" % (" ".join(args), done.returncode, done.stdout[-2000:],
                                                     done.stderr[-2000:]))
    return done.stdout


def reset_unknowns(out):
    """Unknown output bits from the reset test's report; a report without its lines is an error."""
    lines = out.splitlines()
    if "reset test: done" not in lines:
        raise BenchError("reset test: no end line\n" + out[-2000:])
    rep = [ln for ln in lines if ln.startswith("reset test: unknown output bits ")]
    if len(rep) != 1:
        raise BenchError("reset test: %d report lines, 1 expected" % len(rep))
    m = re.fullmatch(r"reset test: unknown output bits (\d+) of 37, wrong reset values (\d+)", rep[0])
    if not m:
        raise BenchError("reset test: report does not parse: %r" % rep[0])
    return int(m.group(1)), int(m.group(2))


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "rtl")
    os.makedirs(work, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError("%s not found" % tool)
    vvp_file = os.path.join(work, "tb_rtl.vvp")
    # the bench first: its timescale then covers the RTL, which has none
    done = subprocess.run(["iverilog", "-g2012", "-o", vvp_file, TB, RTL], cwd=work, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise BenchError("iverilog: exit %d\n%s" % (done.returncode, done.stderr[-2000:]))
    total = 0
    for name, (x, en, rst) in cases().items():
        stim = os.path.join(work, name + ".stim")
        dump = os.path.join(work, name + ".dump")
        write_stim(stim, x, en, rst)
        if os.path.exists(dump):
            os.remove(dump)
        vvp(vvp_file, ["+stim=" + stim, "+dump=" + dump], work)
        if not os.path.exists(dump):
            raise BenchError("%s: no dump" % name)
        with open(dump) as f:
            rows = parse_dump(f.read(), len(x))
        exp = expected(x, en, rst)
        nbad, first = compare(rows, exp)
        total += nbad
        print("case %-18s %4d conversions, %3d mismatched, OVR in %d, DVALID in %d" % (
            name, len(x), nbad, sum(e[4] for e in exp), sum(e[2] for e in exp)))
        for k, r, e in first:
            print("  " + describe(k, r, e))
    unknown, wrong = reset_unknowns(vvp(vvp_file, ["+reset_test"], work))
    print("reset test: %d output bits unknown after reset, %d checks with a wrong reset value" % (unknown, wrong))
    print("mismatches = %d" % total)
    print("reset_unknowns = %d" % unknown)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.SubprocessError) as e:
        print("rtl bench: %s" % e, file=sys.stderr)
        sys.exit(1)
