"""Gain and settling of the residue amplifier from its differential output (bench residue)."""
import numpy as np

from meas import wave

TOL = 0.005                  # settling band, fraction of the final output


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


def residue_figures(path, residues_lsb, lsb_v, last=2, tol=TOL):
    """gain and settle_ns of a residue run written by wrdata (time, v(xcore.vop), v(xcore.von),
    v(p2d), v(stbd)).

    residues_lsb holds x - p of each amplification in the run, in order. Both figures come from the
    last `last` amplifications: settle_ns is the worst of them, gain is the slope of the final
    outputs against the residues (least squares), in V/V. vocm_v is the output common mode at every
    strobe.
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
    settle, finals = [], []
    for (t0, t1), res in zip(spans[-last:], r):
        ts, vf = settle_time(t, vod, t0, t1, res, tol)
        settle.append(ts)
        finals.append(vf)
    gain = float(np.polyfit(r * lsb_v, finals, 1)[0])
    vcm_out = wave.at(t, 0.5 * (w["v(xcore.vop)"] + w["v(xcore.von)"]), [t1 for _, t1 in spans])
    return {"gain": gain, "settle_ns": 1e9 * max(settle),
            "settle_each_ns": [1e9 * s for s in settle], "final_v": finals, "vocm_v": list(vcm_out)}
