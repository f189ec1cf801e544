#!/usr/bin/env python3
"""On-resistance and gate load of NMOS, PMOS and transmission-gate switches at 0.4, 0.6 and 0.8 V."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS = [0.4, 0.6, 0.8]
LENGTHS = [0.13, 0.2, 0.3, 0.5]
WIDTHS = [0.3, 0.5, 1.0, 2.0, 4.0]
# (type, wn factor, wp factor): W is the NMOS width; a TG "tg2" has PMOS twice as wide
TYPES = [("nmos", 1, 0), ("pmos", 0, 1), ("tg1", 1, 1), ("tg2", 1, 2)]
DV = 1e-3


def cases():
    for t, fn, fp in TYPES:
        for w in WIDTHS:
            for l in LENGTHS:
                for v in LEVELS:
                    yield t, w * fn, w * fp, l, v


def deck(corner):
    vdd = common.CORNERS[corner]["vdd"]
    lines = [f"switch ron {corner}", common.header(corner), f"vdd vdd 0 {vdd}"]
    devs = []
    for i, (t, wn, wp, l, v) in enumerate(cases()):
        lines += [f"va{i} a{i} 0 {v}", f"vb{i} b{i} 0 {v + DV}"]
        d = []
        if wn:
            lines.append(common.mos(f"xn{i}", f"a{i}", "vdd", f"b{i}", "0", "nmos", wn, l))
            d.append(f"@n.xn{i}.nsg13_lv_nmos")
        if wp:
            lines.append(common.mos(f"xp{i}", f"a{i}", "0", f"b{i}", "vdd", "pmos", wp, l))
            d.append(f"@n.xp{i}.nsg13_lv_pmos")
        devs.append(d)
    ctl = [".control", "op"]
    for i, d in enumerate(devs):
        ctl.append(f"let ron{i} = {DV} / abs(i(va{i}))")
        cg = " + ".join(f"{n}[cgg] + {n}[cgsol] + {n}[cgdol]" for n in d)
        ctl.append(f"let cg{i} = {cg}")
        ctl.append(f"echo RES ron{i} $&ron{i}")
        ctl.append(f"echo RES cg{i} $&cg{i}")
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def parse(log):
    out = {}
    for line in log.splitlines():
        p = line.split()
        if len(p) == 3 and p[0] == "RES":
            out[p[1]] = float(p[2])
    return out


def main():
    rows = []
    for corner in CORNERS:
        r = parse(common.run(deck(corner), [])["_log"])
        vdd = common.CORNERS[corner]["vdd"]
        for i, (t, wn, wp, l, v) in enumerate(cases()):
            rows.append([corner, f"{vdd:.3g}", t, f"{wn:.3g}", f"{wp:.3g}", f"{l:.3g}", f"{v:.2g}",
                         f"{r[f'ron{i}']:.4g}", f"{r[f'cg{i}'] * 1e15:.3g}"])
    out = os.path.join(ROOT, "tables", "switch_ron.csv")
    com = common.provenance("tools/sizing/switch_ron.py", "python3 tools/sizing/switch_ron.py",
                            CORNERS)
    com.append("# nmos: gate VDD, bulk 0; pmos: gate 0, bulk VDD; tg1: nmos + pmos of equal W; "
               "tg2: pmos twice the nmos W; ron from a 1 mV drop at the signal level (DC)")
    com.append("# cgate_fF: total gate capacitance of the on switch (cgg + overlaps), "
               "the load on its driver")
    cols = ["corner", "vdd_V", "type", "wn_um", "wp_um", "l_um", "vsig_V", "ron_ohm", "cgate_fF"]
    common.write_csv(out, com, cols, rows)
    print(f"wrote {out}: {len(rows)} rows")


if __name__ == "__main__":
    main()
