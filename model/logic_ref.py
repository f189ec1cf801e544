"""Bit-exact reference of rtl/ip_logic.sv at conversion level, and the ideal analog loop around it.

One step is the CLK edge that ends a conversion, where the flash result is read and the result and
next prediction are formed. Conversion 0 starts on the third rising CLK edge after RST_N rises, and
that edge is boundary 0.
"""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "ip_logic.sv")
sys.path.insert(0, ROOT)
from model.scale import TICKS  # noqa: E402


def rtl_holdoff(path=RTL):
    """The default of ip_logic's HOLDOFF parameter."""
    with open(path) as f:
        m = re.findall(r"\bparameter\s+int\s+HOLDOFF\s*=\s*(\d+)", f.read())
    if len(m) != 1:
        raise RuntimeError("%s: %d HOLDOFF defaults found, 1 expected" % (path, len(m)))
    return int(m[0])


SEED = 0xACE1
MID = 512
STEP0 = 256
STEPMIN = 96                          # the in-range window's width
SLOPE2 = 96                           # move on a slope overrange
HOLDOFF = rtl_holdoff()
RESET_OUTPUTS = {"p1": 1, "p1e": 1, "p2": 0, "stb": 0, "dp": 0, "dn": 0, "dout": 0, "dvalid": 0,
                 "locked": 0, "ovr": 0}


def lfsr_step(s):
    """One step of x^16 + x^14 + x^13 + x^11 + 1, shifting left, feedback into bit 0."""
    fb = ((s >> 15) ^ (s >> 13) ^ (s >> 12) ^ (s >> 10)) & 1
    return ((s << 1) & 0xFFFF) | fb


def _step16_tables():
    # The LFSR is linear over GF(2): 16 steps of s = 16 steps of (s & 0xFF00) xor 16 steps of
    # (s & 0x00FF). Two 256-entry tables make one conversion's 16 steps two look-ups.
    def adv(s):
        for _ in range(TICKS):
            s = lfsr_step(s)
        return s
    hi = [adv(b << 8) for b in range(256)]
    lo = [adv(b) for b in range(256)]
    return hi, lo


_HI, _LO = _step16_tables()


def lfsr_step16(s):
    return _HI[s >> 8] ^ _LO[s & 0xFF]


def dither(s):
    return (((s >> 8) * 12) >> 8) - 6


def clamp10(v):
    return 0 if v < 0 else 1023 if v > 1023 else v


def flash(x, p):
    """Ideal 3-bit flash on the residue r = x - p: returns q[8:0] as an integer."""
    r = x - p
    q = 0
    for j in range(-4, 5):
        if r > 12 * j:
            q |= 1 << (j + 4)
    return q


def decode(q):
    c = sum((q >> i) & 1 for i in range(1, 8))
    return c, not (q & 1), bool((q >> 8) & 1)


class IpLogic:
    """State of ip_logic after reset; boundary() applies one conversion boundary, reset() RST_N low."""

    def __init__(self, holdoff=HOLDOFF, use_dither=True):
        self.holdoff = holdoff
        self.use_dither = use_dither      # test only: False forces d = 0
        self.reset()

    def reset(self):
        self.p = MID
        self.yh = MID
        self.acq = True                   # no history: the next in-range result starts it
        self.one = False                  # the history holds a single result, at zero slope
        self.gap = False                  # the conversion being read followed a slope overrange
        self.step = STEP0
        self.hold = self.holdoff
        self.en_q = False
        self.lfsr = SEED                  # value at boundary 0
        self.dout = 0
        self.dvalid = False
        self.locked = False
        self.ovr = False

    def outputs(self):
        return self.dout, self.dvalid, self.locked, self.ovr

    def boundary(self, q, en=True):
        d = dither(self.lfsr) if self.use_dither else 0
        c, under, over = decode(q)
        y = self.p + 12 * c - 42
        yc = clamp10(y)
        en_q, self.en_q = self.en_q, en
        if not en or not en_q or self.hold != 0:
            self.p, self.yh, self.acq, self.one, self.gap, self.step = MID, MID, True, False, False, STEP0
            self.hold = self.holdoff if (not en or not en_q) else self.hold - 1
            self.dvalid = self.locked = self.ovr = False
        elif over or under:
            rail = self.p == (1023 if over else 0)
            if rail:
                self.dout = 1023 if over else 0
            self.dvalid = self.ovr = rail
            self.locked = False
            # right after a single result (zero slope) the overrange is the input's slope
            slope = self.one and not rail
            mv = SLOPE2 if slope else self.step
            self.p = clamp10(self.p + mv if over else self.p - mv)
            if not slope:
                self.step = max(self.step >> 1, STEPMIN)
                self.acq = True
            self.one, self.gap = False, slope
        else:
            self.dout, self.dvalid, self.locked, self.ovr = yc, True, True, False
            # after a slope overrange the missed result is the mid-point of its neighbours
            yp = (self.yh + yc) >> 1 if self.gap else self.yh
            self.p = clamp10(yc + d if self.acq else 2 * yc - yp + d)
            self.yh = yc
            self.one, self.gap, self.acq = self.acq, False, False
            self.step = STEP0
        self.lfsr = lfsr_step16(self.lfsr)


def run(xs, en=None, holdoff=HOLDOFF, use_dither=True, rst=None):
    """Ideal-analog loop: xs[n] is the input of conversion n (LSB), en[n] the synchronised EN seen at
    the boundary ending conversion n (EN is high through the first reset). rst[n] true: RST_N falls
    in conversion n before P2 and rises so that boundary 0 of the new run ends conversion n; it has
    no P2 (D reads 0) and no boundary of its own, the outputs read their reset values, en[n] is EN
    at that boundary 0, and conversion n + 1 is conversion 0 after the release. Returns per
    conversion n a tuple (D[n], dout, dvalid, locked, ovr), the last four as they are during
    conversion n + 1 (in reset for a reset conversion)."""
    lg = IpLogic(holdoff, use_dither)
    out = []
    for n, x in enumerate(xs):
        e = True if en is None else en[n]
        if n == 0 or rst is not None and rst[n - 1]:
            lg.boundary(0, True if n == 0 or en is None else en[n - 1])   # boundary 0: end of reset
        if rst is not None and rst[n]:
            lg.reset()
            out.append((0,) + lg.outputs())
            continue
        p = lg.p
        lg.boundary(flash(x, p), e)
        out.append((p,) + lg.outputs())
    return out


def grid_mod12(ys):
    """Dither figure: classes of y mod 12 occupied (of 12), and the largest class's share. Without
    dither a tracking y repeats a, a, a+6, a+6 mod 12: 2 classes, 0.5."""
    cnt = [0] * 12
    for y in ys:
        cnt[y % 12] += 1
    return sum(1 for c in cnt if c), max(cnt) / len(ys)


def sine(n, amp, f, fs, ph, n0=0):
    """Input of conversion n (LSB); the same expression, operation for operation, as the bench's."""
    return 511.5 + amp * math.sin(2.0 * math.pi * f * (n - n0) / fs + ph)


def sndr_db(y, fs, f0, band):
    """SNDR of a coherently sampled tone (an integer number of cycles in len(y) samples, rectangular
    window): signal = the tone's bin, noise and distortion = every other bin from 1 to the band
    edge (DC excluded)."""
    import numpy as np
    y = np.asarray(y, dtype=float)
    n = len(y)
    k0 = int(round(f0 * n / fs))
    if abs(f0 * n / fs - k0) > 1e-9:
        raise ValueError("tone not coherent with the record")
    spec = np.abs(np.fft.rfft(y - y.mean())) ** 2
    kmax = int(math.floor(band * n / fs))
    noise = spec[1:kmax + 1].sum() - spec[k0]
    return 10.0 * math.log10(spec[k0] / noise)


def tone_sndr(f0, fs=1e6, band=20e3, dbfs=-1.0, nrec=200000, nsettle=200, use_dither=True):
    """SNDR of the ideal-analog loop for a tone at dbfs (0 dBFS = 511.5 LSB amplitude)."""
    amp = 511.5 * 10.0 ** (dbfs / 20.0)
    xs = [sine(n, amp, f0, fs, 0.0) for n in range(nsettle + nrec)]
    out = run(xs, use_dither=use_dither)
    rec = out[nsettle:]
    if not all(o[2] for o in rec):
        raise RuntimeError("overrange inside the record")
    return sndr_db([o[1] for o in rec], fs, f0, band)


if __name__ == "__main__":
    if sys.argv[1:] == ["holdoff"]:
        print(HOLDOFF)
        sys.exit(0)
    for f0 in (10.0, 3e3):
        print("f0 = %g Hz: SNDR = %.2f dB" % (f0, tone_sndr(f0)))
    print("f0 = 10 Hz, d = 0: SNDR = %.2f dB" % tone_sndr(10.0, use_dither=False))
