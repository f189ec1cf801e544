"""Converter model: the block runs' sampler, DAC, residue amplifier and flash around the bit-exact logic."""
import collections
import json
import math

import numpy as np

from model import logic_ref
from model.scale import CODES

BITS = 10
MID = 511.5                      # code of 0 V
FULL_SCALE = 511.5               # LSB, amplitude of 0 dBFS
BAND_HZ = {1: 20e3, 0: 5e3}      # by speed
SEED = 1                         # noise generator
SETTLE = 200                     # conversions before a record: hold-off 20, lock about 25
KHZ_CYCLES = {1: 301, 0: 101}    # in-band tone, cycles in the record: 3.01 kHz fast, 1.01 kHz low power
EDGE_CYCLES = {1: 1999, 0: 499}  # tone at the band edge: 19.99 kHz, 4.99 kHz


class ParamsError(Exception):
    """A parameter file that is missing, unreadable, incomplete or out of range."""


class ModelError(Exception):
    """The model cannot give the figure (lost lock inside the record, empty window)."""


# ---- parameter file

def _number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _text(v):
    return None if isinstance(v, str) and v.strip() else "not a non-empty text"


def _range(lo, hi, low_open=False):
    def check(v):
        if not _number(v):
            return f"not a finite number ({v!r})"
        if v < lo or v > hi or (low_open and v == lo):
            return f"{v!r} outside {'(' if low_open else '['}{lo:g}, {hi:g}]"
        return None
    return check


def _numbers(v, n):
    if not isinstance(v, list):
        return f"not a list of {n} numbers ({v!r})"
    if len(v) != n:
        return f"{len(v)} numbers, {n} expected"
    for i, e in enumerate(v):
        if not _number(e):
            return f"element {i} is not a finite number ({e!r})"
    return None


def _weights(v):
    bad = _numbers(v, BITS)
    if bad:
        return bad
    for k, w in enumerate(v):
        if not 0.5 * 2 ** k <= w <= 1.5 * 2 ** k:
            return f"bit {k} weighs {w!r} LSB, outside 0.5 to 1.5 times {2 ** k}"
    return None


def _thresholds(v):
    bad = _numbers(v, 9)
    if bad:
        return bad
    for j, t in enumerate(v):
        if abs(t) > 1000:
            return f"threshold {j} at {t!r} mV, outside +-1000 mV"
    return None


def _senses(v):
    if not isinstance(v, list) or len(v) != 9:
        return "not a list of 9 booleans"
    for i, e in enumerate(v):
        if type(e) is not bool:
            return f"element {i} is not a boolean ({e!r})"
    return None


def _sample(v):
    ok = v is None or (type(v) is int and v >= 0)
    return None if ok else f"not an integer >= 0 or null ({v!r})"


def _speed(v):
    return None if type(v) is int and v in (0, 1) else f"not 0 or 1 ({v!r})"


def _noise_note(v):
    if _text(v):
        return _text(v)
    low = v.lower()
    return None if "estimate" in low and ".noise" in low else "must say that the noise is an estimate from .noise"


CHECKS = {
    "source": _text,
    "corner": _text,
    "sample": _sample,
    "speed": _speed,
    "fs_hz": _range(1e3, 1e8),
    "vr_v": _range(0.1, 1.0),
    "dac_weights_lsb": _weights,
    "res_gain": _range(4.0, 12.0),
    "res_settle_ns": _range(0.0, 1e5, low_open=True),
    "t_amp_ns": _range(0.0, 1e5, low_open=True),
    "thresholds_mv": _thresholds,
    "inverted": _senses,
    "noise_lsb_rms": _range(0.0, 50.0),
    "noise_note": _noise_note,
}


def validate(params, where):
    """The parameters if every key is present and sane; ParamsError naming `where` and the key."""
    if not isinstance(params, dict):
        raise ParamsError(f"{where}: not a JSON object")
    for key, check in CHECKS.items():
        if key not in params:
            raise ParamsError(f"{where}: key '{key}' is missing")
        bad = check(params[key])
        if bad:
            raise ParamsError(f"{where}: key '{key}': {bad}")
    extra = sorted(set(params) - set(CHECKS))
    if extra:
        raise ParamsError(f"{where}: key '{extra[0]}' is not a model parameter")
    return params


def load_params(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ParamsError(f"{path}: cannot read the parameter file ({e.strerror})") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as e:
        raise ParamsError(f"{path}: not JSON ({e})") from None
    return validate(params, path)


# ---- the converter's equations (x, p, r in LSB of the 10-bit code)

def lsb_v(vr):
    """1 LSB = 2 VR / 1023, V."""
    return 2 * vr / CODES


def sample(x, noise_lsb_rms, rng):
    """x_s = x + n, n ~ N(0, noise_lsb_rms): kT/C noise of the sampler."""
    x = np.asarray(x, dtype=float)
    return x + rng.normal(0.0, noise_lsb_rms, x.size)


def dac_levels(weights):
    """p_eff(D) = sum_k w_k bit_k(D), for every code D."""
    d = np.arange(CODES + 1)
    bits = (d[:, None] >> np.arange(BITS)) & 1
    return bits @ np.asarray(weights, dtype=float)


def dnl(levels):
    """DNL of a transfer, LSB: step k is levels[k + 1] - levels[k] - 1."""
    return np.diff(levels) - 1.0


def settle_factor(t_amp_ns, res_settle_ns):
    """1 - exp(-t_amp / tau), tau = t_settle / ln 200 (t_settle: within 0.5 %)."""
    tau = res_settle_ns / math.log(200.0)
    return 1.0 - math.exp(-t_amp_ns / tau)


def residue_v(x_s, p_eff, gain, lsb, settle):
    """v = G (x_s - p_eff) lsb_v (1 - exp(-t_amp / tau)), V at the comparators."""
    return gain * (x_s - p_eff) * lsb * settle


def flash(v, thresholds_v, inverted=(False,) * 9):
    """q[j] = (v > threshold j) xor inverted j, j = 0..8, packed as the logic's q[8:0]."""
    q = 0
    for j, (th, inv) in enumerate(zip(thresholds_v, inverted)):
        if (v > th) != inv:
            q |= 1 << j
    return q


def input_thresholds_lsb(params):
    """Thresholds referred to the input: th_j / (G lsb_v settle), LSB."""
    k = params["res_gain"] * lsb_v(params["vr_v"]) * settle_factor(params["t_amp_ns"], params["res_settle_ns"])
    return np.asarray(params["thresholds_mv"], dtype=float) / 1000.0 / k


# ---- closed loop

Conversions = collections.namedtuple("Conversions", "d dout dvalid locked ovr")


def run(params, x, seed=SEED, en=None, noise=True):
    """The loop from reset on input codes x[n] (as logic_ref.run): per conversion n, D[n] and DOUT,
    DVALID, LOCKED, OVR as they are during conversion n + 1."""
    x = np.asarray(x, dtype=float)
    sigma = params["noise_lsb_rms"] if noise else 0.0
    x_s = sample(x, sigma, np.random.default_rng(seed)).tolist()
    p_eff = dac_levels(params["dac_weights_lsb"]).tolist()
    gain, lsb = params["res_gain"], lsb_v(params["vr_v"])
    settle = settle_factor(params["t_amp_ns"], params["res_settle_ns"])
    th = [t / 1000.0 for t in params["thresholds_mv"]]
    n = x.size
    d, dout = np.empty(n, dtype=int), np.empty(n, dtype=int)
    dvalid, locked, ovr = (np.empty(n, dtype=bool) for _ in range(3))
    logic = logic_ref.IpLogic()
    logic.boundary(0, True)                  # boundary 0: end of the reset interval
    for k in range(n):
        code = logic.p
        v = residue_v(x_s[k], p_eff[code], gain, lsb, settle)
        logic.boundary(flash(v, th, params["inverted"]), True if en is None else bool(en[k]))
        d[k] = code
        dout[k], dvalid[k], locked[k], ovr[k] = logic.outputs()
    return Conversions(d, dout, dvalid, locked, ovr)


def rms_error(dout, x, first, last):
    """sqrt(mean((DOUT - x)^2)) over conversions first .. last - 1."""
    e = np.asarray(dout, dtype=float)[first:last] - np.asarray(x, dtype=float)[first:last]
    if e.size == 0:
        raise ModelError(f"no conversions from {first} to {last}")
    return float(np.sqrt(np.mean(e ** 2)))


def agree_db(params, x_codes, dout_transistors, first, last, noise=False):
    """|20 log10(rms_model / rms_transistors)| of the reconstruction error over conversions
    first .. last - 1, the model run from reset on the transistor run's ideal sample codes.
    The transient run holds no kT/C noise, so the model's is off unless asked for."""
    m = run(params, x_codes, noise=noise)
    if not m.dvalid[first:last].all():
        raise ModelError(f"the model is not locked over conversions {first} to {last - 1}")
    e_model = rms_error(m.dout, x_codes, first, last)
    e_tr = rms_error(dout_transistors, x_codes, first, last)
    if e_model == 0.0 or e_tr == 0.0:
        raise ModelError("a reconstruction error of zero: no ratio")
    return abs(20.0 * math.log10(e_model / e_tr))


def residue_error_lsb(params, x_codes, d, vres, first):
    """RMS of (v_transistors - v) / (G lsb_v settle) over conversions first.. : the residue that the
    transistors' amplifier put out at the strobe against the model's residue_v on the same input and
    prediction D, in LSB at the input. It sees the DAC weights, the gain and the settling."""
    lsb = lsb_v(params["vr_v"])
    settle = settle_factor(params["t_amp_ns"], params["res_settle_ns"])
    p_eff = dac_levels(params["dac_weights_lsb"])[np.asarray(d, dtype=int)]
    v = residue_v(np.asarray(x_codes, dtype=float), p_eff, params["res_gain"], lsb, settle)
    e = (np.asarray(vres, dtype=float) - v)[first:] / (params["res_gain"] * lsb * settle)
    if e.size == 0:
        raise ModelError(f"no conversions from {first}")
    return float(np.sqrt(np.mean(e ** 2)))


# ---- SNDR

def tone(n, cycles, nrec, dbfs=-1.0):
    """x[n] = 511.5 + A sin(2 pi cycles n / nrec), A = 511.5 10^(dbfs / 20)."""
    amp = FULL_SCALE * 10.0 ** (dbfs / 20.0)
    return MID + amp * np.sin(2.0 * np.pi * cycles * np.arange(n) / nrec)


def record_len(fs):
    """One cycle of the 10 Hz tone: fs / 10 conversions (100 000 fast, 25 000 low power), 10 Hz bins."""
    return int(round(fs / 10.0))


def tone_run(params, cycles, nrec, dbfs=-1.0, seed=SEED):
    """The loop on a tone of `cycles` whole cycles in nrec conversions, after SETTLE conversions:
    (tone frequency, the record's DOUT, the record's count of conversions not valid)."""
    fs = params["fs_hz"]
    out = run(params, tone(SETTLE + nrec, cycles, nrec, dbfs), seed)
    return cycles * fs / nrec, out.dout[SETTLE:], int(np.count_nonzero(~out.dvalid[SETTLE:]))


def record_sndr(params, f0, dout):
    """SNDR of DOUT as captured; over conversions not valid it holds its last value (or reads a rail)."""
    return logic_ref.sndr_db(dout, params["fs_hz"], f0, BAND_HZ[params["speed"]])


Sndr = collections.namedtuple("Sndr", "db db_10hz db_khz f_khz worse invalid")


def sndr_db(params, seed=SEED):
    """SNDR of a -1 dBFS tone in the mode's band: the worse of 10 Hz and the in-band kHz tone,
    coherent over one 10 Hz cycle, rectangular window."""
    nrec = record_len(params["fs_hz"])
    f10, y10, bad10 = tone_run(params, 1, nrec, seed=seed)
    fk, yk, badk = tone_run(params, KHZ_CYCLES[params["speed"]], nrec, seed=seed)
    s10 = record_sndr(params, f10, y10)
    sk = record_sndr(params, fk, yk)
    return Sndr(min(s10, sk), s10, sk, fk, "10 Hz" if s10 <= sk else "kHz", bad10 + badk)


# ---- the method for any residue gain (records only; not bit-exact)

def extrapolating_loop(x, gain, seed=SEED):
    """The algorithm at residue gain A, thresholds at the same output voltages: step delta = 96 / A
    LSB, p = clamp(round(2 y[n-1] - y[n-2] + d)) on the 10-bit DAC, d uniform over one step,
    y = p + delta (c - 3.5) not rounded. Not bit-exact: no acquisition (it starts tracking on
    y[0] = x[0], y[1] = x[1]) and a random dither. Returns (y, first overrange or None)."""
    delta = 96.0 / gain
    x = np.asarray(x, dtype=float).tolist()
    dither = (delta * (np.random.default_rng(seed).random(len(x)) - 0.5)).tolist()
    y = x[:2] + [0.0] * (len(x) - 2)
    for n in range(2, len(x)):
        p = min(max(round(2 * y[n - 1] - y[n - 2] + dither[n]), 0), CODES)
        r = x[n] - p
        if r > 4 * delta or r <= -4 * delta:
            return np.asarray(y[:n]), n
        c = min(max(math.ceil(r / delta) + 3, 0), 7)      # thermometer count of r > j delta, j = -3..3
        y[n] = p + delta * (c - 3.5)
    return np.asarray(y), None
