"""Step control of the converter and lock benches against the tight set-up (a record, outside CI).

    python3 tools/tolerance.py -o doc/records/converter_tolerance.csv

Runs, at tt, through `signoff sim tools/tolerance.toml`: the converter bench (fast mode, -1 dBFS)
with benches/converter.py's STEP and with TIGHT, the -20 dBFS sine with STEP, and the lock bench
(stim -1, 0, 1) with both. Each line gives a figure under both set-ups with their difference, and
each run's time points and analysis seconds from its ngspice log. A run that failed, a figure not
printed or a log not found fails the tool.
"""
import argparse
import csv
import datetime
import glob
import io
import os
import re
import shlex
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings  # noqa: E402  (its reader of signoff sim's printout)

CONFIG = "tools/tolerance.toml"
CORNER = "tt"
# (benches, at, figures compared): the first bench of each pair runs STEP, the second TIGHT
CASES = [
    (("converter", "converter_tight"), "speed=1", ("err_max_lsb", "lock_conversion", "p_analog_uw", "budget_res_gain", "reruns")),
    (("converter_m20", None), "speed=1", ("err_max_lsb", "lock_conversion", "p_analog_uw", "reruns")),
    (("lock", "lock_tight"), "stim=-1,0,1", ("conversions", "false_locked", "reruns")),
]
COLUMNS = ("case", "figure", "step", "tight", "difference")
LOG = re.compile(r"Transient (timepoints|analysis time) = (\S+)")


def cost(bench, at):
    """[(set-up, time points, analysis seconds)] from the ngspice logs of one run: one log, or
    more where a set-up stopped and the bench ran the next one from the start."""
    tag = "_".join(f"{k}_{v:g}" if isinstance(v, float) else f"{k}_{v}" for k, v in at)
    found = sorted(glob.glob(os.path.join(ROOT, "build", "signoff", "*tolerance.sim.*", "spec", bench,
                                          f"{CORNER}_{tag}", "*_*.log")))
    found = [f for f in found if not os.path.basename(f).startswith("command")]
    if not found:
        raise SystemExit(f"tolerance.py: no ngspice log for {bench} {tag}")
    out = []
    for path in found:
        got = dict(LOG.findall(open(path).read()))
        if len(got) != 2:
            raise SystemExit(f"tolerance.py: no time points or analysis time in {path}")
        setup = os.path.basename(path)[:-4].split("_", 1)[1]   # converter_step_b.log: step_b
        out.append((setup, int(got["timepoints"]), float(got["analysis time"])))
    return out


def value(runs, bench, at, figure):
    got = runs.get((bench, CORNER, at))
    if got is None or isinstance(got, str):
        raise SystemExit(f"tolerance.py: {bench} {at} did not run or failed: {got}")
    if figure not in got or got[figure] is None:
        raise SystemExit(f"tolerance.py: {bench} {at} printed no {figure}")
    lo, hi = got[figure]
    if lo != hi:
        raise SystemExit(f"tolerance.py: {bench} {at} printed {figure} twice")
    return lo


def lines_of(runs):
    out = []
    for (step, tight), _, figures in CASES:
        ats = sorted({key[2] for key in runs if key[0] == step and key[1] == CORNER})
        if not ats:
            raise SystemExit(f"tolerance.py: no run of {step}")
        for at in ats:
            case = " ".join([step, *(f"{k}={v:g}" for k, v in at)])
            for figure in figures:
                a = value(runs, step, at, figure)
                b = value(runs, tight, at, figure) if tight else None
                out.append((case, figure, f"{a:.5g}", "" if b is None else f"{b:.5g}",
                            "" if b is None else f"{a - b:+.4g}"))
            for bench in (step, tight):
                if bench:
                    for setup, n, sec in cost(bench, at):
                        out.append((case, f"{bench} ({setup}) time points", str(n), "", ""))
                        out.append((case, f"{bench} ({setup}) analysis s", f"{sec:.0f}", "", ""))
    return out


def main():
    a = argparse.ArgumentParser()
    a.add_argument("-j", default="4", help="cores for signoff sim (one ngspice run each)")
    a.add_argument("-o", help="the record (csv); default: standard output only")
    args = a.parse_args()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    where = crossings.provenance()
    text, cmds = "", []
    for benches, at, _ in CASES:
        sim = ["signoff", "sim", CONFIG, *[b for b in benches if b], "--corner", CORNER, "--at", at,
               "--samples", "0", "-j", args.j]
        cmds.append(shlex.join(sim))
        done = subprocess.run(sim, cwd=ROOT, capture_output=True, text=True)
        text += done.stdout + done.stderr
        sys.stderr.write(done.stdout + done.stderr)
    os.makedirs(os.path.join(ROOT, "build", "tolerance"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "tolerance", "sim.out"), "w") as f:
        f.write(text)
    lines = lines_of(crossings.parse(text))
    buf = io.StringIO()
    buf.write(f"# generated by tools/tolerance.py: step control STEP against TIGHT (benches/converter.py), "
              f"transistor schematic with the extracted array, tt; run {date} on {where}: {'; '.join(cmds)}\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(COLUMNS)
    w.writerows(lines)
    if args.o:
        with open(args.o, "w") as f:
            f.write(buf.getvalue())
    sys.stdout.write(buf.getvalue())


if __name__ == "__main__":
    main()
