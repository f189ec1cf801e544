"""Gain and settling of the residue amplifier from its differential output (bench residue)."""
import numpy as np

from meas import wave

TOL = 0.005                  # settling band, fraction of the final output
FLAT = 0.1 * TOL             # the tail's fitted end must agree with the window's end within this


class SettleError(Exception):
    """The waveform holds no usable step."""


def windows(t, p2, stb):
    """(start, end) of each amplification: the rise of P2 to the next rise of STB.

    The logic levels are taken from the waveforms themselves (half their highest value).
    """
    for name, v in (("P2", p2), ("STB", stb)):
        if np.max(v) < 0.5:
            raise SettleError(f"{name} never rises above 0.5 V")
    starts = wave.rising_edges(t, p2, 0.5 * np.max(p2))
    strobes = wave.rising_edges(t, stb, 0.5 * np.max(stb))
    out = []
    for t0 in starts:
        later = strobes[strobes > t0]
        if later.size == 0:
            raise SettleError(f"no strobe after the amplification that starts at {t0:.4g} s")
        out.append((float(t0), float(later[0])))
    if not out:
        raise SettleError("no amplification phase in the run")
    return out


def settle_time(t, v, t0, t1, expected, tol=TOL):
    """Time from t0 until v stays within tol |final| of its final value v(t1), and that value.

    `expected` is the ideal final value; a final value of the other sign is a step the wrong way.
    An output that has not settled by t1 gives about t1 - t0.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise SettleError(f"window {t0:.4g}..{t1:.4g} s lies outside the run")
    final = float(np.interp(t1, t, v))
    if final == 0 or np.sign(final) != np.sign(expected):
        raise SettleError(f"final output {final:.4g} V, expected the sign of {expected:.4g} V: "
                          "the step went the wrong way")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    ew = np.abs(np.concatenate(([np.interp(t0, t, v)], v[inside], [final])) - final) - tol * abs(final)
    out = np.nonzero(ew > 0)[0]
    if out.size == 0:
        raise SettleError(f"no step: the output is within the band from {t0:.4g} s")
    i = out[-1]
    ts = tw[i] + (tw[i + 1] - tw[i]) * ew[i] / (ew[i] - ew[i + 1])
    return float(ts - t0), final


def tail_fit(t, v, t0, t1, final, n=16):
    """Final value and time constant of an exponential fitted to the tail of v in t0..t1.

    The fit spans the tail from 1% to 0.03% of |final| off the window's end value, where the
    faster poles have died out, on n even steps (Prony: v[k+1] = a v[k] + b, so the end is
    b / (1 - a) and tau = -dt / ln a).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    inside = (t > t0) & (t < t1)
    tw, err = t[inside], np.abs(v[inside] - final)
    edges = []
    for level in (0.01 * abs(final), 3e-4 * abs(final)):
        out = np.nonzero(err > level)[0]
        if out.size == 0:
            raise SettleError(f"no tail to fit: the output is within {level:.3g} V from {t0:.4g} s")
        edges.append(tw[out[-1]])
    ta, tb = edges
    if not tb > ta:
        raise SettleError(f"no exponential tail between {t0:.4g} and {t1:.4g} s")
    ts = np.linspace(ta, tb, n)
    vs = np.interp(ts, t, v)
    (a, b), *_ = np.linalg.lstsq(np.column_stack((vs[:-1], np.ones(n - 1))), vs[1:], rcond=None)
    if not 0 < a < 1:
        raise SettleError(f"the tail from {ta:.4g} s is not a decaying exponential (ratio {a:.4g})")
    return float(b / (1 - a)), float(-(ts[1] - ts[0]) / np.log(a))


def drift(t, v, t0, t1):
    """Slope of v over the last quarter of t0..t1, V/s, where the output has settled and only
    leakage moves it. A last quarter that is not a straight line is a tail still settling."""
    t = np.asarray(t, float)
    sel = (t >= t1 - 0.25 * (t1 - t0)) & (t <= t1)
    if np.count_nonzero(sel) < 4:
        raise SettleError(f"too few points in the last quarter of {t0:.4g}..{t1:.4g} s")
    ts, vs = t[sel], np.asarray(v, float)[sel]
    slope, icpt = np.polyfit(ts - t1, vs, 1)
    off = np.max(np.abs(vs - (icpt + slope * (ts - t1))))
    if off > 0.1 * FLAT * abs(icpt):
        raise SettleError(f"the output still settles in the last quarter of {t0:.4g}..{t1:.4g} s "
                          f"({1e6 * off:.1f} uV off a straight line; phase 2 too short)")
    return float(slope)


def residue_figures(path, residues_lsb, lsb_v, last=2, tol=TOL):
    """gain and settle_ns of a residue run written by wrdata (time, v(xcore.vop), v(xcore.von),
    v(p2d), v(stbd)).

    residues_lsb holds x - p of each amplification in the run, in order. The last `last`
    amplifications are measured, and the bench lengthens their phase 2 so that the output at their
    strobe is the settled output, less a straight drift (leakage) taken from the window's last
    quarter (drift_mv_us): settle_ns is the worst time to within tol of it, gain the slope of
    the settled outputs at the nominal strobe against the residues (least squares), in V/V. A
    fitted exponential tail must end within FLAT of the output at the strobe, else the run fails. The other amplifications have
    the conversion's own timing: the shortest window is the nominal amplification time, where
    gain_strobe and short_pct (how far the output still is from its settled value) are read.
    vocm_v is the output common mode at every strobe.
    """
    w = wave.read_wrdata(path, need=("v(xcore.vop)", "v(xcore.von)", "v(p2d)", "v(stbd)"))
    t = w["time"]
    vod = w["v(xcore.vop)"] - w["v(xcore.von)"]
    spans = windows(t, w["v(p2d)"], w["v(stbd)"])
    if len(spans) != len(residues_lsb):
        raise SettleError(f"{path}: {len(spans)} amplifications where {len(residues_lsb)} were driven")
    r = np.asarray(residues_lsb[-last:], float)
    if np.ptp(r) == 0:
        raise SettleError("the residues used for the gain are all equal")
    t_amp = min(t1 - t0 for t0, t1 in spans)
    settle, finals, strobed, short, taus, drifts = [], [], [], [], [], []
    for (t0, t1), res in zip(spans[-last:], r):
        slope = drift(t, vod, t0, t1)
        vd = vod - slope * (t - t1)
        ts, vf = settle_time(t, vd, t0, t1, res, tol)
        fit, tau = tail_fit(t, vd, t0, t1, vf)
        if abs(fit - vf) > FLAT * abs(vf):
            raise SettleError(f"the output at {t1:.4g} s, {vf:.6g} V, is not settled: its fitted "
                              f"tail ends at {fit:.6g} V (phase 2 too short)")
        # the settled output at the nominal strobe, the drift included
        vf += slope * (t0 + t_amp - t1)
        vs = float(np.interp(t0 + t_amp, t, vod))
        settle.append(ts)
        finals.append(vf)
        strobed.append(vs)
        short.append(100 * (vf - vs) / vf)
        taus.append(tau)
        drifts.append(slope)
    gain = float(np.polyfit(r * lsb_v, finals, 1)[0])
    gain_strobe = float(np.polyfit(r * lsb_v, strobed, 1)[0])
    vcm_out = wave.at(t, 0.5 * (w["v(xcore.vop)"] + w["v(xcore.von)"]), [t1 for _, t1 in spans])
    return {"gain": gain, "gain_strobe": gain_strobe, "settle_ns": 1e9 * max(settle),
            "settle_each_ns": [1e9 * s for s in settle], "final_v": finals,
            "short_pct": short, "tail_tau_ns": [1e9 * x for x in taus],
            "t_amp_ns": 1e9 * t_amp, "drift_mv_us": [1e-3 * x for x in drifts],
            "vocm_v": list(vcm_out)}
