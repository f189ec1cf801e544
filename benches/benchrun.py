"""Bench runs: the corner's environment, ngspice decks in the run folder, stops and cost."""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.scale import TICKS  # noqa: E402

STOP = "timestep too small"
COST = {"iterations": "Transient iterations", "timepoints": "Transient timepoints",
        "seconds": "Transient analysis time"}


class BenchError(Exception):
    """A run failed or printed no figure."""


class Stopped(BenchError):
    """ngspice stopped with 'timestep too small'."""


def env(name):
    """A variable that signoff sets for the run; missing or empty fails."""
    v = os.environ.get(name)
    if v is None or v == "":
        raise BenchError(f"{name} is not set (run through signoff)")
    return v


def speed():
    return int(round(float(env("SIGNOFF_SPEED"))))


def tick_s(fast):
    """One CLK period, s: 16 MHz fast, 4 MHz low power."""
    return 1 / ((1e6 if fast else 250e3) * TICKS)


def head(title):
    """A deck's first lines: its title, the corner's models and the cells under test."""
    return [title, f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]


def stop_time(logtext):
    """Time of a 'timestep too small' stop in an ngspice log, s, or None."""
    low = logtext.lower()
    if STOP not in low:
        return None
    m = re.search(r"time\s*=\s*([-+0-9.eE]+)", low.split(STOP, 1)[1])
    return float(m.group(1)) if m else math.nan


def ngspice(folder, name, text):
    """Writes name.sp in the run folder and runs ngspice on it: the log's text. A stop raises
    Stopped, any other failure BenchError."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as f:
        f.write(text if text.endswith("\n") else text + "\n")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as f:
        logtext = f.read()
    t = stop_time(logtext)
    if t is not None:
        raise Stopped(f"{name}: ngspice stopped ('timestep too small') at {t:g} s, see {log}")
    if rc != 0:
        raise BenchError(f"{name}: ngspice failed (exit {rc}), see {log}")
    return logtext


def cost(logtext):
    """Newton iterations, time points and seconds of the transient from `rusage`, or BenchError."""
    out = {}
    for key, label in COST.items():
        m = re.search(rf"^{label}\s*=\s*([-+0-9.eE]+)\s*$", logtext, re.M)
        if not m:
            raise BenchError(f"no '{label}' in the log (the deck must call rusage)")
        out[key] = float(m.group(1))
    return out


def printed(logtext, names, what):
    """name = value lines of an ngspice print, every one of names required and finite."""
    out = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", logtext, re.M):
        out[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in out or not math.isfinite(out[n])]
    if missing:
        raise BenchError(f"{what}: {', '.join(missing)} not printed")
    return [out[n] for n in names]
