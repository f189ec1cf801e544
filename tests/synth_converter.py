"""Synthetic converter-bench waveforms for the known-answer tests (written at test time, not kept).

The model (model/adc.py) runs the loop on a sine; its prediction D, residue, flash decisions and
outputs are drawn as the converter deck's wrdata file would hold them, with the logic's phase edges
at their ticks (benches/converter.py, figures): conversion k starts at T0 + 16 k tck, P1E high over
ticks 0.5 to 6.5 (the sample is taken as it falls), DP over 7.5 to 15.5, the residue held from 7.5,
Q from STB at 14.5 into the next conversion, DOUT / DVALID / LOCKED of conversion k during
conversion k + 1. Each edge is a 1 ns ramp, so the sample falls 0.5 ns after tick 6.5.
"""
import numpy as np

from meas import converter as cv
from model import adc

EDGES = (0.0, 0.5, 6.5, 7.5, 14.5, 15.5)      # ticks of a conversion where some signal moves
RAMP = 1e-9
# constant pins: (pin, its ammeter, V, A into the IP); 12.4 uW in all
PINS = (("vdda", "vamdd", 1.2, 10e-6), ("vrefp", "vamrp", 0.8, 1e-6), ("vrefn", "vamrn", 0.4, -1e-6),
        ("vcm", "vamcm", 0.6, 0.0))


def sine(t, amp_codes, f, t0):
    """Differential input, V: amp_codes LSB of a sine from t0."""
    return amp_codes * cv.lsb_v() * np.sin(2 * np.pi * f * (np.asarray(t) - t0))


def write(path, params, nconv, tck, amp_codes=480.0, lose=(), vddd=1.2):
    """Writes the waves file; returns the truth: x at each sample, the model's Conversions, and the
    transistors' outputs as drawn (lose: conversions drawn out of lock and 95 LSB off)."""
    t0 = 2.25 * tck
    f = 1 / (16 * tck * nconv)
    ts = t0 + (16 * np.arange(nconv) + 6.5) * tck + RAMP / 2
    x = cv.code_of(sine(ts, amp_codes, f, t0))
    m = adc.run(params, x, noise=False)
    dout, dvalid, locked = m.dout.copy(), m.dvalid.copy(), m.locked.copy()
    for k in lose:
        dout[k], dvalid[k], locked[k] = min(dout[k] + 95, 1023), False, False
    lsb = adc.lsb_v(params["vr_v"])
    settle = adc.settle_factor(params["t_amp_ns"], params["res_settle_ns"])
    vres = adc.residue_v(x, adc.dac_levels(params["dac_weights_lsb"])[m.d], params["res_gain"], lsb, settle)
    th = [t / 1000 for t in params["thresholds_mv"]]
    q = np.array([adc.flash(v, th, params["inverted"]) for v in vres])

    def state(t):
        """Every column at time t; at an edge's own instant a signal still holds its old value."""
        u = round((t - t0) / tck, 9)
        k = int(np.ceil(u / 16)) - 1                   # conversion in progress, tick in (0, 16]
        tick = u - 16 * k
        kk = min(max(k, 0), nconv - 1)
        row = {"v(xcore.p1e)": vddd * float(k < 0 or 0.5 < tick <= 6.5 or (k == 0 and tick <= 0.5))}
        in_p2 = k >= 0 and 7.5 < tick <= 15.5
        for b in range(10):
            row[f"v(dp{b})"] = vddd * float(in_p2 and (m.d[kk] >> b) & 1)
        v = vres[kk] if k >= 0 and tick > 7.5 else (vres[k - 1] if 1 <= k <= nconv else 0.0)
        row["v(xcore.vop)"], row["v(xcore.von)"] = 0.6 + v / 2, 0.6 - v / 2
        kq = k if tick > 14.5 else (k - 1 if tick <= 0.5 else -1)   # Q from STB, cleared at P1E
        for j in range(9):
            row[f"v(q{j})"] = vddd * float(0 <= kq < nconv and (q[kq] >> j) & 1)
        ko = k - 1                                     # outputs of the conversion before
        for b in range(10):
            row[f"v(do{b})"] = vddd * float(0 <= ko < nconv and (dout[ko] >> b) & 1)
        row["v(dv)"] = vddd * float(0 <= ko < nconv and dvalid[ko])
        row["v(lk)"] = vddd * float(0 <= ko < nconv and locked[ko])
        vin = float(sine(t, amp_codes, f, t0)) if t >= t0 else 0.0
        row["v(inp_s)"], row["v(inn_s)"] = 0.6 + vin / 2, 0.6 - vin / 2
        for pin, meter, vv, ii in PINS:
            row[f"v({pin})"], row[f"i({meter})"] = vv, ii
        return row

    times = [0.0]
    for k in range(nconv + 1):
        for e in EDGES:
            te = t0 + (16 * k + e) * tck
            times += [te, te + RAMP]
    t_end = t0 + (16 * nconv + 2) * tck
    times = sorted(set(t for t in times if t < t_end)) + [t_end]
    rows = [state(t) for t in times]
    names = list(rows[0])
    with open(path, "w") as fh:
        fh.write("time " + " ".join(names) + "\n")
        for t, r in zip(times, rows):
            fh.write(f"{t:.12e} " + " ".join(f"{r[n]:.9e}" for n in names) + "\n")
    return {"x": x, "model": m, "dout": dout, "dvalid": dvalid, "locked": locked, "vres": vres,
            "ts": ts, "p_uw": sum(v * i for _, _, v, i in PINS) * 1e6}
