#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos.

Cgg adds the overlap and fringe capacitances, which the kit models apart from the PSP device and
which dominate at short L.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

LENGTHS = [0.13, 0.26, 0.5, 1.0, 2.0]      # um
W = 1.0                                     # um
VDS = 0.6
VGS_STEP = 0.025
VGS_MAX = 1.2
CORNERS = ["tt", "ss_cold", "ff_hot"]
QTY = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def sweep(kind, corner):
    dev = f"sg13_lv_{kind}"
    lines = [f"gm/ID sweep {dev}", common.header(corner)]
    if kind == "nmos":
        lines += ["vd d 0 {}".format(VDS), "vg g 0 0", "vs s 0 0"]
    else:
        # source and bulk at 1.2 V, drain 0.6 V below, gate swept down from the source
        lines += ["vs s 0 1.2", "vd d 0 {}".format(1.2 - VDS), "vg g 0 1.2"]
    names = []
    for i, L in enumerate(LENGTHS):
        as_ = W * 0.34
        ps = 2 * (W + 0.34)
        lines.append(f"xm{i} d g s s {dev} w={W}u l={L}u ng=1 as={as_:.4g}p ad={as_:.4g}p "
                     f"ps={ps:.4g}u pd={ps:.4g}u")
        names.append(f"@n.xm{i}.n{dev}")
    saves = " ".join(f"{n}[{q}]" for n in names for q in QTY)
    if kind == "nmos":
        dc = f"dc vg 0 {VGS_MAX} {VGS_STEP}"
    else:
        dc = f"dc vg 1.2 {1.2 - VGS_MAX:.4g} {-VGS_STEP}"
    outs = []
    ctl = [".control", f"save {saves}", dc]
    for i, n in enumerate(names):
        ctl.append(f"wrdata out{i} " + " ".join(f"{n}[{q}]" for q in QTY))
        outs.append(f"out{i}")
    ctl += [".endc", ".end"]
    res = common.run("\n".join(lines + ctl) + "\n", outs)
    rows = []
    for i, L in enumerate(LENGTHS):
        for r in res[f"out{i}"]:
            # wrdata: (sweep, value) pairs, one pair per vector
            vg = r[0]
            v = dict(zip(QTY, r[1::2]))
            vgs = vg if kind == "nmos" else 1.2 - vg
            ids = abs(v["ids"])
            if vgs < 0.1 - 1e-9:
                continue
            gm = abs(v["gm"])
            gds = abs(v["gds"])
            cgg = abs(v["cgg"]) + abs(v["cgsol"]) + abs(v["cgdol"])
            rows.append([corner, L, round(vgs, 4), ids / W * 1e6, gm / ids, gm / gds,
                         gm / (2 * math.pi * cgg) / 1e9, cgg / W * 1e15, abs(v["vth"])])
    return rows


def main():
    for kind in ("nmos", "pmos"):
        rows = []
        for c in CORNERS:
            rows += sweep(kind, c)
        out = os.path.join(ROOT, "tables", f"gmid_{kind}.csv")
        com = common.provenance("tools/sizing/gmid.py", "python3 tools/sizing/gmid.py", CORNERS)
        com.append(f"# sg13_lv_{kind}, W = {W} um ng=1, |VDS| = {VDS} V, VSB = 0; "
                   "Cgg includes overlap (cgsol + cgdol); vth is the model's |Vth| at the bias")
        cols = ["corner", "L_um", "vgs_V", "id_per_w_uA_per_um", "gm_over_id_per_V",
                "gm_over_gds", "ft_GHz", "cgg_fF_per_um", "vth_V"]
        fmtrows = [[r[0]] + [f"{x:.4g}" for x in r[1:]] for r in rows]
        common.write_csv(out, com, cols, fmtrows)
        print(f"wrote {out}: {len(rows)} rows")


if __name__ == "__main__":
    main()
