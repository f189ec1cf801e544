"""Synthetic block runs for tests/test_blocks.py: a stand-in for benches/blocks.py's ngspice that
writes the file a deck would write and returns a canned log, so that no ngspice runs.

The flash searches are answered by an ideal core read from the deck itself: its searches (BU),
starts (BR), steps (VW), selection (VSEL), phases (VP2, VSTB, VP1E), length (.tran) and saved
vectors (wrdata) drive

  - an amplifier whose differential output starts from 0 at P2's rise (half swing) and settles
    to gain * r * LSB_V with one time constant tau, and returns to 0 after P2 falls;
  - nine comparators on that output, strobed together at STB's rise (half swing): Q j = (VOP -
    VON > threshold j) xor crossed j, high 0.5 ns after the strobe until P1E's pulse ends (tick 0.5
    of the next conversion), where the cell clears it;
  - the bench's search states, moved by each W pulse's area against (or, inverted, with) the
    decision over ticks 15 to 15.5, as BU integrates it.

The time points are a uniform grid with every source's corners and the half-swing points of P2
and STB added, as ngspice's breakpoints add them, so that the edges read back exactly. The file is
in the format ngspice's wrdata writes with wr_singlescale, wr_vecnames and numdgt=8. Files are
made at test time in a temporary folder; none is committed.
"""
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blocks  # noqa: E402
from model.scale import LSB_V  # noqa: E402

VDDD = 1.2                      # logic supply at tt
VDD = 1.2
Q_DELAY = 0.5e-9                # strobe to Q
RESET_TICKS = 0.05              # the output's time constant back to 0 after P2, ticks
TOL = 0.005                     # meas.settle's band
T_AMP_TICKS = 7                 # P2 rises at tick 7.5, STB at 14.5
STOP_LOG = ("doAnalyses: TRAN:  Timestep too small; time = 1.21925e-06, timestep = 6.51e-21: "
            "cause unrecorded.\nrun simulation(s) aborted\n")
TRAN_LOG = ("Circuit: flash: threshold searches, whole analog core\n\nNo. of Data Rows : 31425\n"
            "Total iterations = 2577\nTransient iterations = 22284\nTransient timepoints = 5290\n"
            "Accepted timepoints = 5290\nTransient analysis time = 165.059\n")


# ---- reading a deck
def value(tok, names):
    """A deck number (1n, 2e-09) or {expression} in the deck's parameters."""
    tok = tok.strip()
    if tok.startswith("{"):
        expr = re.sub(r"(\d)n\b", r"\1e-9", tok[1:-1])
        return float(eval(expr, {"__builtins__": {}}, names))
    return float(re.sub(r"(\d)n$", r"\1e-9", tok))


def tokens(body):
    return re.findall(r"\{[^}]*\}|[^\s{}]+", body)


def pulse(p, t):
    """An ngspice PULSE(v1 v2 td tr tf pw per) at the times t."""
    v1, v2, td, tr, tf, pw, per = p
    t = np.asarray(t, float)
    x = np.where(t >= td, np.mod(t - td, per), -1.0)
    return np.select([x < 0, x < tr, x < tr + pw, x < tr + pw + tf],
                     [v1, v1 + (v2 - v1) * x / tr, v2, v2 + (v1 - v2) * (x - tr - pw) / tf], v1)


def pulse_corners(p, tend):
    v1, v2, td, tr, tf, pw, per = p
    k = np.arange(0, max(1, int(math.ceil((tend - td) / per)) + 1))
    base = td + k * per
    return np.concatenate([base, base + tr, base + tr + pw, base + tr + pw + tf])


class SearchDeck:
    """What the stand-in reads from a search deck of blocks.search_deck."""

    def __init__(self, deck, speed):
        m = re.search(r"^\.param tick = \{speed > 0\.5 \? (\S+) : (\S+)\}$", deck, re.M)
        self.tick = value(m.group(1) if speed else m.group(2), {})
        names = {"tick": self.tick, "vddd": VDDD, "vdd": VDD}
        names["tconv"] = value(re.search(r"^\.param tconv = (\{.*\})$", deck, re.M).group(1), names)
        names["tr"] = value(re.search(r"^\.param tr = (\S+)$", deck, re.M).group(1), names)
        self.names = names
        self.tconv, self.tr = names["tconv"], names["tr"]
        self.tend = value(re.search(r"^\.tran \S+ (\{[^}]*\}|\S+)", deck, re.M).group(1), names)
        self.method = re.search(r"^\.options method=(\w+) reltol=(\S+)$", deck, re.M).groups()

        def src(pattern):
            m = re.search(pattern, deck, re.M)
            return [value(x, names) for x in tokens(m.group(1))]
        self.p2 = src(r"^VP2\s+p2d\s+0 PULSE\((.*)\)$")
        self.stb = src(r"^VSTB\s+stbd\s+0 PULSE\((.*)\)$")
        self.p1e = src(r"^VP1E\s+p1end\s+0 PULSE\((.*)\)$")
        self.sel, self.w, self.bu = {}, {}, {}
        for ln in deck.splitlines():
            m = re.match(r"VSEL(\d+) sel\d+ 0 PULSE\((.*)\)$", ln)
            if m:
                self.sel[int(m.group(1))] = [value(x, names) for x in tokens(m.group(2))]
            m = re.match(r"VW(\d+) w\d+ 0 PWL\((.*)\)$", ln)
            if m:
                v = [value(x, names) for x in tokens(m.group(2))]
                self.w[int(m.group(1))] = (np.array(v[0::2]), np.array(v[1::2]))
            m = re.match(r"BU(\d+) 0 st\d+ I = v\(w\d+\)\*(-?1)\*tanh\(\(vdd/2 - v\(q(\d)\)\)/0\.03\)"
                         r"/\((.*)\)$", ln)
            if m:
                self.bu[int(m.group(1))] = (int(m.group(3)), int(m.group(2)),
                                            value("{" + m.group(4) + "}", names))
        br = re.search(r"^BR r 0 V = (.*)$", deck, re.M).group(1)
        self.start = {int(i): float(s) for i, s in
                      re.findall(r"v\(sel(\d+)\)\*\(([-+0-9.eE]+) \+ v\(st\d+\)\)", br)}
        self.n = len(self.bu)
        if not (self.n and set(self.sel) == set(self.w) == set(self.bu) == set(self.start)
                == set(range(self.n))):
            raise ValueError("search deck: SEL, W, BU and BR do not name the same searches")
        m = re.search(r"^wrdata (\S+) (.*)$", deck, re.M)
        self.wrfile, self.saved = m.group(1), m.group(2).split()


# ---- the ideal core
class Flash:
    """An ideal flash behind an ideal residue amplifier (see the module's text).

    th_mv: nine thresholds at the amplifier's output, mV; crossed: comparators whose inputs are
    crossed; gain: the settled residue gain; tau_ticks: the amplifier's time constant in ticks,
    tau_neg_ticks that of negative outputs if it differs.
    """

    def __init__(self, th_mv, crossed=(), gain=7.9, tau_ticks=1.6, speed=1, points_per_tick=50,
                 tau_neg_ticks=None):
        self.th = np.asarray(th_mv, float) / 1e3
        self.crossed = set(crossed)
        self.gain, self.speed = gain, speed
        self.tick = 62.5e-9 if speed else 250e-9           # 16 MHz or 4 MHz clock
        self.tau = tau_ticks * self.tick
        self.tau_neg = (tau_neg_ticks or tau_ticks) * self.tick
        self.dt = self.tick / points_per_tick
        self.runs = {}            # name -> {"deck": SearchDeck, "comp", "r", "vod", "q"}

    # known answers
    def t_amp(self):
        """P2's rise to STB's rise, both at half swing: 7 ticks."""
        return T_AMP_TICKS * self.tick

    def gain_strobe(self):
        return self.gain * (1 - math.exp(-self.t_amp() / self.tau))

    def settle_s(self, tau=None):
        """Time from P2 until the output stays within TOL of its value at the strobe:
        A (e^-t/tau - e^-T/tau) = TOL A (1 - e^-T/tau)."""
        tau = tau or self.tau
        e = math.exp(-self.t_amp() / tau)
        return -tau * math.log(e + TOL * (1 - e))

    def tau_of(self, a):
        return self.tau_neg if a < 0 else self.tau

    def trip_lsb(self, j):
        """Comparator j's threshold at the input, LSB."""
        return self.th[j] / (self.gain_strobe() * LSB_V)

    def decide(self, vod):
        return np.array([(vod > self.th[j]) != (j in self.crossed) for j in range(len(self.th))])

    # the run
    def run(self, deck_text, folder, name):
        d = SearchDeck(deck_text, self.speed)
        if abs(d.tick - self.tick) > 1e-15:
            raise ValueError("the deck's tick is not the stand-in's")
        tc, tr, n = d.tconv, d.tr, d.n
        nconv = int(round(d.tend / tc))
        p2_half = d.p2[2] + 0.5 * d.p2[3]
        stb_half = d.stb[2] + 0.5 * d.stb[3]
        p2_fall = d.p2[2] + d.p2[3] + d.p2[5] + 0.5 * d.p2[4]
        clear = d.p1e[2] + d.p1e[3] + d.p1e[5] - d.p1e[6]      # tick 0.5 of the next conversion
        conv = np.arange(1, nconv)
        t_p2 = p2_half + (conv - 1) * d.p2[6]
        t_stb = stb_half + (conv - 1) * d.stb[6]
        t_fall = p2_fall + (conv - 1) * d.p2[6]

        # time points: a grid, every corner, the half-swing points
        extra = [pulse_corners(p, d.tend) for p in [d.p2, d.stb, d.p1e] + list(d.sel.values())]
        extra += [d.w[i][0] for i in range(n)]
        q_on = t_stb + Q_DELAY
        q_off = clear + conv * tc
        extra += [t_p2, t_stb, t_fall, q_on, q_on + tr, q_off, q_off + tr]
        t = np.concatenate([np.arange(0.0, d.tend, self.dt), [d.tend]] + [np.ravel(x) for x in extra])
        t = np.unique(np.round(t[(t >= 0) & (t <= d.tend)], 12))
        k = np.minimum((t // tc).astype(int), nconv - 1)       # conversion of each time point

        # the searches, one conversion at a time
        w = np.array([np.interp(t, *d.w[i]) for i in range(n)])
        sel = np.array([pulse(d.sel[i], t) for i in range(n)])
        st = np.zeros(n)
        dec = np.zeros((nconv, len(self.th)), bool)
        res = np.zeros(nconv)
        comp, rs, vods, qs = [], [], [], []
        for c in conv:
            served = [i for i in range(n) if pulse(d.sel[i], [t_stb[c - 1]])[0] > 0.999]
            if len(served) != 1:
                raise ValueError(f"conversion {c}: {len(served)} searches selected at the strobe")
            i = served[0]
            res[c] = d.start[i] + st[i]
            a = self.gain * res[c] * LSB_V
            vs = a * (1 - math.exp(-(t_stb[c - 1] - t_p2[c - 1]) / self.tau_of(a)))
            dec[c] = self.decide(vs)
            j = d.bu[i][0]
            comp.append(j)
            rs.append(res[c])
            vods.append(vs)
            qs.append(bool(dec[c, j]))
            inside = k == c
            for m in range(n):
                jm, sense, div = d.bu[m]
                area = np.trapezoid(w[m, inside], t[inside])
                st[m] += area * sense * (-1.0 if dec[c, jm] else 1.0) / div
        self.runs[name] = {"deck": d, "comp": np.array(comp), "r": np.array(rs),
                           "vod": np.array(vods), "q": np.array(qs)}

        # the waveforms
        sign = np.array([np.where(dec[k, d.bu[m][0]], -1.0, 1.0) for m in range(n)])
        rate = np.array([w[m] * d.bu[m][1] * sign[m] / d.bu[m][2] for m in range(n)])
        stw = np.concatenate([np.zeros((n, 1)),
                              np.cumsum(0.5 * (rate[:, 1:] + rate[:, :-1]) * np.diff(t), axis=1)], axis=1)
        r = np.sum(sel * (np.array([d.start[m] for m in range(n)])[:, None] + stw), axis=0)
        vod = np.zeros(t.size)
        for c in conv:
            a = self.gain * res[c] * LSB_V
            on = (t >= t_p2[c - 1]) & (t <= t_fall[c - 1])
            vod[on] = a * (1 - np.exp(-(t[on] - t_p2[c - 1]) / self.tau_of(a)))
            v_end = a * (1 - math.exp(-(t_fall[c - 1] - t_p2[c - 1]) / self.tau_of(a)))
            after = (t > t_fall[c - 1]) & (t < t_p2[c - 1] + tc)
            vod[after] = v_end * np.exp(-(t[after] - t_fall[c - 1]) / (RESET_TICKS * self.tick))
        q = np.zeros((len(self.th), t.size))
        for c in conv:
            up = np.clip((t - q_on[c - 1]) / tr, 0, 1) - np.clip((t - q_off[c - 1]) / tr, 0, 1)
            q += VDDD * np.outer(dec[c], up)
        cm = 0.6 + 0.002 * np.sin(2 * np.pi * t / (7 * tc))
        cols = {"time": t, "v(p2d)": VDDD * pulse(d.p2, t) / d.p2[1], "v(r)": r,
                "v(xcore.vop)": cm + 0.5 * vod, "v(xcore.von)": cm - 0.5 * vod,
                "v(stbd)": VDDD * pulse(d.stb, t) / d.stb[1]}
        cols.update({f"v(q{j})": q[j] for j in range(len(self.th))})
        names = ["time"] + d.saved
        write_wrdata(os.path.join(folder, d.wrfile.replace("{name}", name)), names,
                     [cols[x] for x in names])


def write_wrdata(path, names, columns):
    """As ngspice's wrdata with wr_singlescale, wr_vecnames and numdgt=8: a header of names, then
    one row a time point, each value '% .8e ' (a run of 'wrdata' on a small deck reads this way)."""
    data = np.column_stack(columns)
    with open(path, "w") as f:
        f.write("".join(f" {x:<15}" for x in names) + "\n")
        np.savetxt(f, data, fmt="% .8e " * len(names), newline="\n")


# ---- canned logs
def array_log(wp, wn):
    """The array deck's log: its print lines with the given bit weights (LSB)."""
    lines = ["", "Circuit: array: bit weights of the drawn DAC array", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
             "No. of Data Rows : 1", "gain = 7.991204e+00", "gain_p = 7.991204e+00",
             "gain_n = 7.993317e+00"]
    lines += [f"wp{k} = {x:.7e}" for k, x in enumerate(wp)]
    lines += [f"wn{k} = {x:.7e}" for k, x in enumerate(wn)]
    lines += ["lsbfs_p = 3.0921e+01", "lsbfs_n = 3.0918e+01", ""]
    return "\n".join(lines)


class Noise:
    """Answers a noise deck: each `noise v(OUT) ...` analysis makes plots noise(2k-1) (spectra) and
    noise(2k) (integrated), whose onoise_total is the canned rms voltage of OUT; `let` and `print`
    lines of the control block are then carried out as ngspice does."""

    def __init__(self, onoise):
        self.onoise = onoise          # {"v(probe)": V rms, "v(out)": V rms}

    def log(self, deck):
        ctl = deck.split(".control", 1)[1].split(".endc", 1)[0]
        vec, out, plots = {}, ["", "Circuit: noise: sampled noise of the input network", ""], 0
        for ln in ctl.splitlines():
            ln = ln.strip()
            m = re.match(r"noise (v\(\w+\)) \w+ dec \d+ \S+ \S+$", ln)
            if m:
                plots += 2
                vec[f"noise{plots}.onoise_total"] = self.onoise[m.group(1)]
                continue
            m = re.match(r"let (\w+) = (.*)$", ln)
            if m:
                expr = m.group(2).replace("^", "**")
                expr = re.sub(r"noise\d+\.onoise_total", lambda x: f"vec[{x.group(0)!r}]", expr)
                vec[m.group(1)] = float(eval(expr, {"__builtins__": {}, "sqrt": math.sqrt, "vec": vec},
                                             dict(vec)))
                continue
            m = re.match(r"print (.*)$", ln)
            if m:
                out += [f"{x} = {vec[x]:.8e}" for x in m.group(1).split()]
        return "\n".join(out) + "\n"


class Ngspice:
    """Stand-in for blocks.ngspice: writes NAME.sp, answers by the deck's name (array, flash*,
    noise) and writes NAME.log. stop(name, deck, count) -> True makes that call stop with
    'timestep too small', count being the calls of that name so far."""

    def __init__(self, flash=None, array=None, noise=None, stop=None):
        self.flash, self.array, self.noise, self.stop = flash, array, noise, stop
        self.calls = []

    def __call__(self, run, name, title, body):
        count = sum(1 for x, _ in self.calls if x == name)
        self.calls.append((name, body))
        with open(os.path.join(run, f"{name}.sp"), "w") as f:
            f.write(title + "\n" + body + "\n")
        if self.stop is not None and self.stop(name, body, count):
            log = STOP_LOG
            with open(os.path.join(run, f"{name}.log"), "w") as f:
                f.write(log)
            raise blocks.Stopped(f"{name}: ngspice stopped ('timestep too small') at 1.21925e-06 s")
        if name == "array":
            log = self.array
        elif name.startswith("flash"):
            self.flash.run(body, run, name)
            log = TRAN_LOG
        elif name == "noise":
            log = self.noise.log(body) if isinstance(self.noise, Noise) else self.noise
        else:
            raise ValueError(f"no stand-in for deck {name}")
        with open(os.path.join(run, f"{name}.log"), "w") as f:
            f.write(log)
        return log
