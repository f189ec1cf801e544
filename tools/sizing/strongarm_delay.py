#!/usr/bin/env python3
"""Decision delay of ip_cmp's StrongARM, device for device, against input, load and supply.

The input network is left out, and ideal sources hold the gates at 0.6 V +- vid/2. STB stays high
for 200 ns, so that slow decisions are still measured.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = [("tt", 1.08), ("tt", 1.2), ("tt", 1.32), ("ss_cold", 1.08), ("ff_hot", 1.32)]
VIDS = [1, 10, 100]          # mV, differential at the gates
LOADS = [0, 5, 20]           # fF extra on XP and XN each
VCM = 0.6
TR = 0.5e-9                  # strobe edges
T1, TW, TP = 20e-9, 200e-9, 400e-9   # first strobe rise, strobe width, strobe period
TFLIP = T1 + TW + 100e-9     # input polarity flips during the reset between strobes


def core(i, vdd_node):
    """ip_cmp's StrongARM and SR latch; nets suffixed with the case index."""
    s = f"_{i}"
    n = lambda x: x + s  # noqa: E731
    m = common.mos
    return [
        # strobe inverter
        m(f"xin{s}", n("stbb"), "stb", "0", "0", "nmos", 0.3, 0.13),
        m(f"xip{s}", n("stbb"), "stb", vdd_node, vdd_node, "pmos", 0.6, 0.13),
        # tail, input pair, cross-coupled pairs
        m(f"xmt{s}", n("tail"), n("stbb"), vdd_node, vdd_node, "pmos", 1.0, 0.13),
        m(f"xm1{s}", n("dp"), n("gp"), n("tail"), vdd_node, "pmos", 2.4, 0.5, 2),
        m(f"xm2{s}", n("dn"), n("gn"), n("tail"), vdd_node, "pmos", 2.4, 0.5, 2),
        m(f"xm3{s}", n("xp"), n("xn"), n("dp"), vdd_node, "pmos", 1.0, 0.3),
        m(f"xm4{s}", n("xn"), n("xp"), n("dn"), vdd_node, "pmos", 1.0, 0.3),
        m(f"xm5{s}", n("xp"), n("xn"), "0", "0", "nmos", 0.6, 0.3),
        m(f"xm6{s}", n("xn"), n("xp"), "0", "0", "nmos", 0.6, 0.3),
        # reset
        m(f"xmr1{s}", n("xp"), n("stbb"), "0", "0", "nmos", 0.3, 0.13),
        m(f"xmr2{s}", n("xn"), n("stbb"), "0", "0", "nmos", 0.3, 0.13),
        m(f"xmr3{s}", n("dp"), n("stbb"), "0", "0", "nmos", 0.3, 0.13),
        m(f"xmr4{s}", n("dn"), n("stbb"), "0", "0", "nmos", 0.3, 0.13),
        # NOR SR latch: QB = NOR(XN, Q), Q = NOR(XP, QB)
        m(f"xl1a{s}", n("qb"), n("xn"), "0", "0", "nmos", 0.3, 0.13),
        m(f"xl1b{s}", n("qb"), n("q"), "0", "0", "nmos", 0.3, 0.13),
        m(f"xl1c{s}", n("l1"), n("xn"), vdd_node, vdd_node, "pmos", 0.6, 0.13),
        m(f"xl1d{s}", n("qb"), n("q"), n("l1"), vdd_node, "pmos", 0.6, 0.13),
        m(f"xl2a{s}", n("q"), n("xp"), "0", "0", "nmos", 0.3, 0.13),
        m(f"xl2b{s}", n("q"), n("qb"), "0", "0", "nmos", 0.3, 0.13),
        m(f"xl2c{s}", n("l2"), n("xp"), vdd_node, vdd_node, "pmos", 0.6, 0.13),
        m(f"xl2d{s}", n("q"), n("qb"), n("l2"), vdd_node, "pmos", 0.6, 0.13),
    ]


def cases():
    for vid in VIDS:
        for cl in LOADS:
            yield vid, cl


def deck(corner, vdd):
    lines = [f"strongarm delay {corner} {vdd}", common.header(corner),
             f"vdd vdd 0 {vdd}",
             f"vstb stb 0 pulse(0 {vdd} {T1:.4g} {TR:.4g} {TR:.4g} {TW:.4g} {TP:.4g})",
             # s = -1 until TFLIP, then +1
             f"vsgn sgn 0 pwl(0 -1 {TFLIP:.4g} -1 {TFLIP + 1e-9:.4g} 1)"]
    for i, (vid, cl) in enumerate(cases()):
        h = vid * 1e-3 / 2
        lines += [f"vm{i} vdd vd_{i} 0",
                  f"bgp{i} gp_{i} 0 v = {VCM} + {h:.4g} * v(sgn)",
                  f"bgn{i} gn_{i} 0 v = {VCM} - {h:.4g} * v(sgn)"]
        lines += core(i, f"vd_{i}")
        lines += [f"cxp{i} xp_{i} 0 {cl}f", f"cxn{i} xn_{i} 0 {cl}f"] if cl else []
    t2 = T1 + TP
    ctl = [".control", f"tran 20p {t2 + TP:.4g}"]
    hv = vdd / 2
    for i, _ in enumerate(cases()):
        ctl += [
            f"meas tran td{i} trig v(stb) val={hv} rise=2 targ v(xn_{i}) val={hv} rise=1 "
            f"td={t2 - 1e-9:.4g}",
            f"meas tran tq{i} trig v(stb) val={hv} rise=2 targ v(q_{i}) val={hv} rise=1 "
            f"td={t2 - 1e-9:.4g}",
            f"meas tran qs{i} integ i(vm{i}) from={t2 - 5e-9:.4g} to={t2 + TP - 5e-9:.4g}",
        ]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def main():
    rows = []
    for corner, vdd in CASES:
        r = common.results(common.run(deck(corner, vdd), [])["_log"])
        for i, (vid, cl) in enumerate(cases()):
            rows.append([corner, f"{vdd:.3g}", str(vid), str(cl),
                         f"{r[f'td{i}'] * 1e9:.4g}", f"{r[f'tq{i}'] * 1e9:.4g}",
                         f"{abs(r[f'qs{i}']) * vdd * 1e15:.4g}"])
    out = os.path.join(ROOT, "tables", "strongarm_delay.csv")
    com = common.provenance("tools/sizing/strongarm_delay.py",
                            "python3 tools/sizing/strongarm_delay.py",
                            ["tt", "ss_cold", "ff_hot"])
    com.append("# ip_cmp's StrongARM core + NOR SR latch; gates at 0.6 V +- vid/2 (ideal); STB ideal "
               "ramp 0.5 ns; tt is also run at 1.08 and 1.32 V (27 C)")
    com.append("# t_dec: STB 50% to the rising latch output (XN) at VDD/2; t_q: STB 50% to Q at VDD/2; "
               "cload on XP and XN each, beyond the SR latch; e_fj: supply energy per decision cycle")
    cols = ["corner", "vdd_V", "vid_mV", "cload_fF", "t_dec_ns", "t_q_ns", "e_fj"]
    common.write_csv(out, com, cols, rows)
    print(f"wrote {out}: {len(rows)} rows")


if __name__ == "__main__":
    main()
