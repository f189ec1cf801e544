#!/usr/bin/env python3
"""Delay and slew of minimum-length inverters (x1, x2, x4) against load and supply.

Each inverter is driven by an x1 inverter from an ideal ramp, so that its input edge is a real gate's.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
WN, WP, L = 0.5, 1.0, 0.13
SIZES = [1, 2, 4]
LOADS = [2, 10, 50, 200]      # fF
CASES = [("tt", 1.08), ("tt", 1.2), ("tt", 1.32), ("ss_cold", 1.08), ("ff_hot", 1.32)]
PERIOD = 20e-9


def deck(size, corner, vdd):
    lines = [f"inverter delay x{size}", common.header(corner),
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 1n 100p 100p {PERIOD/2 - 100e-12:.4g} {PERIOD:.4g})"]
    # each load has its own x1 pre-driver and DUT; the DUT's supply is metered separately
    for j, cl in enumerate(LOADS):
        lines += [common.mos(f"xpn{j}", f"a{j}", "in", "0", "0", "nmos", WN, L),
                  common.mos(f"xpp{j}", f"a{j}", "in", "vdd", "vdd", "pmos", WP, L),
                  f"vmg{j} a{j} g{j} 0",
                  f"vsd{j} vdd sd{j} 0",
                  common.mos(f"xn{j}", f"y{j}", f"g{j}", "0", "0", "nmos", WN * size, L, size),
                  common.mos(f"xp{j}", f"y{j}", f"g{j}", f"sd{j}", f"sd{j}", "pmos",
                             WP * size, L, size),
                  f"cl{j} y{j} 0 {cl}f"]
    ctl = [".control", f"tran 5p {1e-9 + 2 * PERIOD:.4g}"]
    h = vdd / 2
    t0 = 1e-9 + PERIOD      # second cycle: settled start
    for j in range(len(LOADS)):
        ctl += [
            f"meas tran tphl{j} trig v(g{j}) val={h} rise=2 targ v(y{j}) val={h} fall=2",
            f"meas tran tplh{j} trig v(g{j}) val={h} fall=2 targ v(y{j}) val={h} rise=2",
            f"meas tran tf{j} trig v(y{j}) val={0.9 * vdd} fall=2 targ v(y{j}) val={0.1 * vdd} fall=2",
            f"meas tran tr{j} trig v(y{j}) val={0.1 * vdd} rise=2 targ v(y{j}) val={0.9 * vdd} rise=2",
            f"meas tran qg{j} integ i(vmg{j}) from={t0 - 0.5e-9:.4g} to={t0 + PERIOD / 2 - 0.5e-9:.4g}",
            f"meas tran qs{j} integ i(vsd{j}) from={t0 - 0.5e-9:.4g} to={t0 + PERIOD - 0.5e-9:.4g}",
        ]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def main():
    rows = []
    for size in SIZES:
        for corner, vdd in CASES:
            r = common.results(common.run(deck(size, corner, vdd), [])["_log"])
            for j, cl in enumerate(LOADS):
                cin = abs(r[f"qg{j}"]) / vdd * 1e15
                energy = abs(r[f"qs{j}"]) * vdd * 1e15
                rows.append([corner, f"{vdd:.3g}", f"x{size}", f"{WN * size:.3g}",
                             f"{WP * size:.3g}", str(cl),
                             f"{r[f'tphl{j}'] * 1e12:.4g}", f"{r[f'tplh{j}'] * 1e12:.4g}",
                             f"{r[f'tf{j}'] * 1e12:.4g}", f"{r[f'tr{j}'] * 1e12:.4g}",
                             f"{cin:.3g}", f"{energy:.4g}"])
    out = os.path.join(ROOT, "tables", "inverter_delay.csv")
    com = common.provenance("tools/sizing/inverter_delay.py",
                            "python3 tools/sizing/inverter_delay.py", ["tt", "ss_cold", "ff_hot"])
    com.append(f"# inverter x1 = nmos W {WN}u / pmos W {WP}u, L {L}u; xN = N fingers; driven by an x1 "
               "inverter; tt is also run at 1.08 and 1.32 V (27 C)")
    com.append("# tphl/tplh 50%-50% from the input edge; tf/tr 10%-90%; cin from gate charge; "
               "energy per full output cycle from the supply, load included")
    cols = ["corner", "vdd_V", "size", "wn_um", "wp_um", "cload_fF", "tphl_ps", "tplh_ps",
            "tfall_ps", "trise_ps", "cin_fF", "energy_fJ_per_cycle"]
    common.write_csv(out, com, cols, rows)
    print(f"wrote {out}: {len(rows)} rows")


if __name__ == "__main__":
    main()
