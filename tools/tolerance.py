"""Step control of the converter and lock benches against the tight set-up, a record outside CI.

A run that failed, a figure not printed or an ngspice log not found fails the tool.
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
# (benches, at, figures compared, cores): the first bench of each pair runs STEP, the second
# TIGHT; the cases run side by side, one ngspice run a core
CASES = [
    (("converter", "converter_tight"), "speed=0,1", ("err_max_lsb", "lock_conversion", "p_analog_uw", "budget_res_gain", "reruns"), 4),
    (("converter_m20", None), "speed=1", ("err_max_lsb", "lock_conversion", "p_analog_uw", "reruns"), 1),
    (("lock", "lock_tight"), "stim=-1,0,1", ("conversions", "false_locked", "reruns"), 1),
]
COLUMNS = ("case", "figure", "step", "tight", "difference")
LOG = re.compile(r"Transient (timepoints|analysis time) = (\S+)")


def cost(bench, at):
    """[(set-up, time points, analysis seconds)] from the ngspice logs of one run: one log, or
    more where a set-up stopped and the bench ran the next one from the start."""
    tag = "_".join(f"{k}_{v}" for k, v in at)             # signoff's run folder: tt_speed_1.0
    kind = bench.split("_")[0]                             # the deck's log: converter_step.log
    found = sorted(glob.glob(os.path.join(ROOT, "build", "signoff", "*tolerance.sim.*", "spec", bench,
                                          f"{CORNER}_{tag}", f"{kind}_*.log")))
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
    for (step, tight), _, figures, _ in CASES:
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
    a.add_argument("-o", help="the record (csv); default: standard output only")
    a.add_argument("--reread", action="store_true",
                   help="make the record from the last run's printout and logs under build/ again")
    args = a.parse_args()
    out_dir = os.path.join(ROOT, "build", "tolerance")
    if args.reread:
        text = open(os.path.join(out_dir, "sim.out")).read()
        run = open(os.path.join(out_dir, "run.txt")).read().strip()
    else:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        where = crossings.provenance()
        cmds, procs = [], []
        for benches, at, _, cores in CASES:
            sim = ["signoff", "sim", CONFIG, *[b for b in benches if b], "--corner", CORNER, "--at", at,
                   "--samples", "0", "-j", str(cores)]
            cmds.append(shlex.join(sim))
            procs.append(subprocess.Popen(sim, cwd=ROOT, stdout=subprocess.PIPE,
                                          stderr=subprocess.STDOUT, text=True))
        text = ""
        for p in procs:
            out, _ = p.communicate()
            text += out
            sys.stderr.write(out)
        run = f"run {date} on {where}: {'; '.join(cmds)}"
        os.makedirs(out_dir, exist_ok=True)
        with open(os.path.join(out_dir, "sim.out"), "w") as f:
            f.write(text)
        with open(os.path.join(out_dir, "run.txt"), "w") as f:
            f.write(run + "\n")
    lines = lines_of(crossings.parse(text))
    buf = io.StringIO()
    buf.write(f"# generated by tools/tolerance.py: step control STEP against TIGHT (benches/converter.py), "
              f"transistor schematic with the extracted array, tt; {run}\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(COLUMNS)
    w.writerows(lines)
    if args.o:
        with open(args.o, "w") as f:
            f.write(buf.getvalue())
    sys.stdout.write(buf.getvalue())


if __name__ == "__main__":
    main()
