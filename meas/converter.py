"""Figures of the whole converter from the converter and lock benches.

Code D stands for the differential input -VR + D * 2 VR / 1023, for the DAC, the ideal sampler and
these figures alike. The ideal sample is not quantized.
"""
import numpy as np

from model.scale import CODES, DELTA, GAIN, VR, VTH_OUT  # noqa: F401


class MeasureError(Exception):
    """The run cannot give the figure (no lock, no conversions, inconsistent input)."""


def code_of(vdiff, vr=VR):
    """Ideal (unquantized) code of a differential input."""
    return (np.asarray(vdiff, dtype=float) + vr) * CODES / (2 * vr)


def lsb_v(vr=VR):
    """One LSB at the input, V."""
    return 2 * vr / CODES


def bits_to_int(bits, level):
    """Integer from bit waveforms sampled at one time each: bits[k] is bit k (LSB first)."""
    out = np.zeros(len(bits[0]), dtype=int)
    for k, b in enumerate(bits):
        out |= (np.asarray(b) > level).astype(int) << k
    return out


def ideal_count(r):
    """Thermometer count c of the seven inner comparators for a residue r in LSB."""
    r = np.asarray(r, dtype=float)
    return sum((r > DELTA * j).astype(int) for j in range(-3, 4))


def first_lock(locked, dvalid):
    """First conversion with LOCKED and DVALID both high; None if never."""
    ok = np.asarray(locked, bool) & np.asarray(dvalid, bool)
    if ok.size == 0:
        raise MeasureError("no conversions")
    return int(np.argmax(ok)) if ok.any() else None


def err_max(dout, x, k_lock):
    """Worst |DOUT - x| over every conversion k >= k_lock (the first lock; a later loss of lock
    counts), and the conversion where it falls."""
    if k_lock is None:
        raise MeasureError("the converter never locked: no error after lock")
    e = np.abs(np.asarray(dout, float)[k_lock:] - np.asarray(x, float)[k_lock:])
    if e.size == 0:
        raise MeasureError("lock came after the last conversion")
    k = int(np.argmax(e))
    return float(e[k]), k_lock + k


def lost_after_lock(locked, dvalid, dout, x, k_lock, within=12.0):
    """Conversions k >= k_lock out of lock (LOCKED or DVALID low) or more than `within` LSB off."""
    if k_lock is None:
        raise MeasureError("the converter never locked")
    sl = slice(k_lock, None)
    ok = np.asarray(locked, bool)[sl] & np.asarray(dvalid, bool)[sl] & \
        (np.abs(np.asarray(dout, float)[sl] - np.asarray(x, float)[sl]) <= within)
    return int(np.count_nonzero(~ok))


AGREE_MIN = 64                 # conversions in the model's agreement window, at least


def agree_window(ok_tr, ok_model, min_len=AGREE_MIN):
    """Agreement window of the transistors and the model (ok: LOCKED and DVALID, a conversion each):
    from the later of the two first locks to the end. Fails if it is shorter than min_len or either
    side is out of lock inside it."""
    ok_tr, ok_model = np.asarray(ok_tr, bool), np.asarray(ok_model, bool)
    if ok_tr.size != ok_model.size:
        raise MeasureError(f"{ok_tr.size} transistor conversions against {ok_model.size} of the model")
    k_tr, k_model = first_lock(ok_tr, ok_tr), first_lock(ok_model, ok_model)
    if k_tr is None or k_model is None:
        raise MeasureError("the transistors or the model never locked: no agreement window")
    first = max(k_tr, k_model)
    if ok_tr.size - first < min_len:
        raise MeasureError(f"agreement window of {ok_tr.size - first} conversions, {min_len} needed")
    for side, ok in (("transistors", ok_tr), ("model", ok_model)):
        bad = np.nonzero(~ok[first:])[0]
        if bad.size:
            raise MeasureError(f"the {side} lost lock at conversion {first + int(bad[0]) + 1}, "
                               "inside the agreement window")
    return first


def d_share(d_model, d_tr, first):
    """Share of conversions k >= first where the model's prediction D equals the transistors'."""
    a, b = np.asarray(d_model, int)[first:], np.asarray(d_tr, int)[first:]
    if a.size == 0 or a.size != b.size:
        raise MeasureError("no conversions to compare predictions over")
    return float(np.count_nonzero(a == b)) / a.size


def first_good(dout, x, over, under, within=12.0):
    """Lock row: first conversion from which every conversion to the end is in range and within
    `within` LSB of x; None if the last one is not."""
    ok = (~np.asarray(over, bool)) & (~np.asarray(under, bool)) & \
        (np.abs(np.asarray(dout, float) - np.asarray(x, float)) <= within)
    if ok.size == 0:
        raise MeasureError("no conversions")
    if not ok[-1]:
        return None
    bad = np.nonzero(~ok)[0]
    return 0 if bad.size == 0 else int(bad[-1]) + 1


def false_locks(locked, dout, x, within=12.0):
    """Conversions where LOCKED is high while |DOUT - x| > within (review case: a lock on wrong data)."""
    bad = np.asarray(locked, bool) & (np.abs(np.asarray(dout, float) - np.asarray(x, float)) > within)
    return int(np.count_nonzero(bad))


def budget(x, p, c, vres, k_lock, vr=VR):
    """Terms of the error budget after lock, LSB at the input.

    gain, offset: a straight-line fit of the residue voltage at the strobe against r = x - p;
    gain_lsb: the threshold shift at the outermost inner threshold, 36 |8/g - 1|;
    quant_lsb: worst |p + 12 c_ideal - 42 - x| (c_ideal from r: what an ideal flash gives, <= 6);
    flash_lsb: worst distance, in input LSB, of the residue voltage from a threshold that the flash
      put on the wrong side (0 when no conversion was miscoded); miscodes: how many were.
    """
    x, p, c, vres = (np.asarray(a, float)[k_lock:] for a in (x, p, c, vres))
    r = x - p
    if r.size < 3 or np.ptp(r) < 1.0:
        raise MeasureError("too few conversions, or too little residue spread, to fit the gain")
    a, b = np.polyfit(r, vres, 1)
    g = a / lsb_v(vr)
    quant = np.abs(p + DELTA * ideal_count(r) - 42 - x)
    cv = sum((vres > VTH_OUT * j).astype(int) for j in range(-3, 4))
    miss = np.nonzero(cv != c)[0]
    flash = 0.0
    for k in miss:
        lo, hi = sorted((int(c[k]), int(cv[k])))
        th = VTH_OUT * (np.arange(lo, hi) - 3)        # thresholds between the two counts
        flash = max(flash, float(np.min(np.abs(vres[k] - th))) / (a if a > 0 else np.nan))
    return {
        "res_gain": float(g),
        "offset_lsb": float(b / a),
        "gain_lsb": float(36 * abs(GAIN / g - 1)),
        "quant_lsb": float(np.max(quant)),
        "flash_lsb": float(flash),
        "miscodes": int(miss.size),
    }


def mean_power(t, pins, t0, t1):
    """Mean power into the IP over [t0, t1] from (pin voltage, current into the pin) pairs, W."""
    if not t1 > t0:
        raise MeasureError("empty power window")
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise MeasureError("too few time points in the power window")
    p = sum(np.asarray(v) * np.asarray(i) for v, i in pins)
    return float(np.trapezoid(p[m], t[m]) / (t[m][-1] - t[m][0]))
