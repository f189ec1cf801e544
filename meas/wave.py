"""Reading ngspice `wrdata` tables (with `set wr_singlescale` and `set wr_vecnames`)."""
import numpy as np


class WaveError(Exception):
    """A waveform file is missing, empty, garbled, or lacks a vector."""


def read_wrdata(path, need=()):
    """Returns {name: column} from a wrdata file whose first line names its vectors.

    Fails with WaveError on a missing file, a missing header, a row of the wrong length, a value that
    is not a number, fewer than two rows, a time column that is not increasing, or a vector of `need`
    that is absent.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise WaveError(f"cannot read waveform file {path}: {e}") from e
    if len(lines) < 3:
        raise WaveError(f"{path}: no data (header and at least two rows are needed)")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: first line is not a vector header starting with 'time': {lines[0][:80]!r}")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise WaveError(f"{path}:{i}: {len(parts)} values where the header names {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as e:
            raise WaveError(f"{path}:{i}: not a number: {e}") from e
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time is not increasing")
    cols = {n.lower(): data[:, j] for j, n in enumerate(names)}
    missing = [n for n in need if n.lower() not in cols]
    if missing:
        raise WaveError(f"{path}: vectors missing: {', '.join(missing)}")
    return cols


def falling_edges(t, v, level):
    """Times where v crosses level downwards (linear interpolation)."""
    above = v > level
    idx = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[idx] + (v[idx] - level) * (t[idx + 1] - t[idx]) / (v[idx] - v[idx + 1])


def rising_edges(t, v, level):
    """Times where v crosses level upwards (linear interpolation)."""
    return falling_edges(t, -np.asarray(v, float), -level)


def at(t, v, times):
    """v at the given times (linear interpolation); fails if a time is outside the run."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveError("a sampling time lies outside the simulated interval")
    return np.interp(times, t, v)
