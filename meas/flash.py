"""Thresholds of the flash from interleaved successive-approximation searches (bench flash)."""
import numpy as np

from meas import wave
from model.scale import DELTA, TICKS, VTH_OUT  # noqa: F401

N = 9                        # Q j fires above 12 (j - 4) LSB at the input, 75 (j - 4) mV at the output
Q_NAMES = tuple(f"v(q{j})" for j in range(N))
READ_TICKS = 1.25            # decision read this long after STB rises (tick 14.5): before P1E (16.5)


class FlashError(Exception):
    """The run cannot give the thresholds."""


def nominal_lsb(j):
    return DELTA * (j - 4)


def probes(path, order=tuple(range(N))):
    """(comparator, r in LSB, VOP - VON at the strobe in V, decision) of every strobe in a wrdata
    file of time, v(r), v(xcore.vop), v(xcore.von), v(stbd) and v(q0)..v(q8).

    Probe i (the i-th strobe) serves comparator order[i mod len(order)]. A decision is read READ_TICKS after its
    strobe (tick 15.75 of the conversion, as the converter bench reads it): the latch holds Q only
    until P1E rises half a tick into the next conversion, where the cell clears it.
    """
    w = wave.read_wrdata(path, need=("v(r)", "v(xcore.vop)", "v(xcore.von)", "v(stbd)") + Q_NAMES)
    t = w["time"]
    stb = w["v(stbd)"]
    qs = np.array([w[n] for n in Q_NAMES])
    if np.max(stb) < 0.5:
        raise FlashError(f"{path}: STB never rises above 0.5 V")
    if np.max(qs) < 0.5:
        raise FlashError(f"{path}: no comparator output ever rises above 0.5 V")
    strobes = wave.rising_edges(t, stb, 0.5 * np.max(stb))
    if strobes.size < len(order):
        raise FlashError(f"{path}: {strobes.size} strobes, fewer than one probe a comparator")
    period = np.median(np.diff(strobes))
    read = strobes + READ_TICKS * period / TICKS
    if read[-1] > t[-1]:
        raise FlashError(f"{path}: the run ends before the last decision is read")
    r = wave.at(t, w["v(r)"], strobes)
    vod = wave.at(t, w["v(xcore.vop)"] - w["v(xcore.von)"], strobes)
    level = 0.5 * np.max(qs)
    comp = np.asarray(order)[np.arange(strobes.size) % len(order)]
    q = np.array([np.interp(tr, t, qs[j]) > level for tr, j in zip(read, comp)])
    return comp, r, vod, q


def thresholds(comp, r, vod, q):
    """One row a comparator: the trip point bracketed by its probes.

    threshold_lsb is the middle of the highest residue read 0 and the lowest read 1, res_lsb half
    that gap; threshold_mv the middle of the outputs at those two probes. A comparator that read
    only 0 or only 1 is out of the search's range, and one whose 1s lie below its 0s is not
    monotonic: such rows carry a status and no threshold.
    """
    rows = []
    for j in range(N):
        sel = comp == j
        rj, vj, qj = r[sel], vod[sel], q[sel]
        row = {"q": j, "nominal_lsb": nominal_lsb(j), "nominal_mv": 1e3 * VTH_OUT * (j - 4),
               "probes": int(sel.sum()), "threshold_lsb": None, "threshold_mv": None,
               "res_lsb": None}
        if not sel.any():
            row["status"] = "no probe"
        elif not qj.any():
            row["status"] = f"above {rj.max():.2f} LSB"
        elif qj.all():
            row["status"] = f"below {rj.min():.2f} LSB"
        else:
            lo = np.argmax(np.where(~qj, rj, -np.inf))
            hi = np.argmin(np.where(qj, rj, np.inf))
            if rj[hi] <= rj[lo]:
                row["status"] = f"not monotonic: 1 at {rj[hi]:.2f}, 0 at {rj[lo]:.2f} LSB"
            else:
                row["status"] = "ok"
                row["threshold_lsb"] = 0.5 * (rj[lo] + rj[hi])
                row["res_lsb"] = 0.5 * (rj[hi] - rj[lo])
                row["threshold_mv"] = 1e3 * 0.5 * (vj[lo] + vj[hi])
        rows.append(row)
    return rows


def worst(rows):
    """Worst |threshold - nominal| over the measured rows: (LSB, its comparator, mV, its comparator)."""
    ok = [x for x in rows if x["status"] == "ok"]
    if not ok:
        raise FlashError("no threshold was measured")
    a = max(ok, key=lambda x: abs(x["threshold_lsb"] - x["nominal_lsb"]))
    b = max(ok, key=lambda x: abs(x["threshold_mv"] - x["nominal_mv"]))
    return (a["threshold_lsb"] - a["nominal_lsb"], a["q"], b["threshold_mv"] - b["nominal_mv"], b["q"])
