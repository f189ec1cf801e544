"""Flash thresholds on the whole core (bench flash, a record run: no row).

    python3 benches/flash.py post                    # signoff's post script of bench flash
    python3 benches/flash.py record --corner tt      # signoff sim, then doc/records/flash_tt.csv
    python3 benches/flash.py mc --samples 6          # mismatch, fixed seeds: doc/records/flash_mc_tt.csv
"""
import argparse
import csv
import datetime
import glob
import os
import re
import resource
import shlex
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import flash  # noqa: E402
from meas import wave  # noqa: E402

COLUMNS = ("q", "nominal_lsb", "threshold_lsb", "dev_lsb", "res_lsb",
           "nominal_mv", "threshold_mv", "dev_mv", "probes", "status")


def table(path):
    rows = flash.thresholds(*flash.probes(path))
    for x in rows:
        ok = x["status"] == "ok"
        x["dev_lsb"] = x["threshold_lsb"] - x["nominal_lsb"] if ok else None
        x["dev_mv"] = x["threshold_mv"] - x["nominal_mv"] if ok else None
    return rows


def fmt(v, digits):
    return "" if v is None else (f"{v:.{digits}f}" if isinstance(v, float) else str(v))


def post():
    run = os.environ.get("SIGNOFF_DIR") or "."
    try:
        rows = table(os.path.join(run, "flash.txt"))
        dev_lsb, q_lsb, dev_mv, q_mv = flash.worst(rows)
    except (flash.FlashError, wave.WaveError) as e:
        sys.exit(f"flash.py: {e}")
    with open(os.path.join(run, "flash.csv"), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(COLUMNS)
        for x in rows:
            out.writerow([fmt(x[c], 4 if c in ("res_lsb",) else 3) for c in COLUMNS])
    for x in rows:
        if x["status"] == "ok":
            print(f"q{x['q']}: {x['threshold_lsb']:8.3f} LSB (nominal {x['nominal_lsb']:4d}, "
                  f"{x['dev_lsb']:+.3f}, +-{x['res_lsb']:.3f}), {x['threshold_mv']:8.2f} mV "
                  f"(nominal {x['nominal_mv']:6.1f}, {x['dev_mv']:+.2f})")
        else:
            print(f"q{x['q']}: {x['status']}")
    for x in rows:
        if x["status"] == "ok":
            print(f"thr{x['q']}_lsb = {x['threshold_lsb']:.3f}")
    print(f"worst_dev_lsb = {dev_lsb:.3f}")
    print(f"worst_dev_mv = {dev_mv:.2f}")
    print(f"worst comparator: q{q_lsb} at the input, q{q_mv} at the output")
    bad = [x for x in rows if x["status"] != "ok"]
    if bad:
        sys.exit(f"flash.py: {len(bad)} threshold(s) not measured")


def record(corner, speed, config):
    out_dir = os.path.join("build", f"flash_{corner}")
    sim = ["signoff", "sim", config, "flash", "--corner", corner, "--at", f"speed={speed}",
           "--out", out_dir]
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    done = subprocess.run(sim, cwd=ROOT)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = glob.glob(os.path.join(ROOT, out_dir, "spec", "flash", f"{corner}_*", "flash.csv"))
    if len(found) != 1:
        sys.exit(f"flash.py: {' '.join(sim)} left {len(found)} tables (exit {done.returncode})")
    mode = "fast" if float(speed) > 0.5 else "low-power"
    name = f"flash_{corner}.csv" if mode == "fast" else f"flash_{corner}_lp.csv"
    os.makedirs(os.path.join(ROOT, "doc", "records"), exist_ok=True)
    with open(found[0]) as f:
        body = f.read()
    command = " ".join(shlex.quote(a) for a in sys.argv)
    with open(os.path.join(ROOT, "doc", "records", name), "w") as f:
        f.write(f"# flash thresholds, transistors, {mode} mode, corner {corner}, run {date}: "
                f"python3 {command} ({' '.join(sim)}, "
                f"{used.ru_utime + used.ru_stime:.0f} core-seconds)\n")
        if done.returncode != 0:
            f.write(f"# signoff sim exited {done.returncode}: a threshold was not measured (status)\n")
        f.write(body)
    print(f"wrote doc/records/{name}")
    if done.returncode != 0:
        sys.exit(done.returncode)


def seed_of(run_dir):
    """The mismatch seed that signoff gave a run (its deck's .option seed=N), or '' if none."""
    try:
        with open(os.path.join(run_dir, "run.sp")) as f:
            for ln in f:
                m = re.search(r"\bseed\s*=\s*(\d+)", ln)
                if ln.lower().startswith(".option") and m:
                    return m.group(1)
    except OSError:
        pass
    return ""


def ngspice_seconds(run_dir):
    """ngspice's analysis time of a run (its log), 0 if absent."""
    try:
        with open(os.path.join(run_dir, "run.log")) as f:
            m = re.findall(r"(?:Transient|Total) analysis time(?: \(seconds\))? = ([0-9.]+)", f.read())
        return float(m[-1]) if m else 0.0
    except OSError:
        return 0.0


def failure(run_dir):
    """The first ngspice line that says why a run left no table."""
    try:
        with open(os.path.join(run_dir, "run.log")) as f:
            for ln in f:
                if "too small" in ln or "rror" in ln or "aborted" in ln:
                    return ln.strip().replace(",", ";")
    except OSError:
        return "no log"
    return "no table"


def mc(corner, speed, samples, config, collect):
    """The flash run with mismatch, one row a comparator and sample, and each threshold's spread.
    With collect, the tables of the last such run are read again without simulating."""
    out_dir = os.path.join("build", f"flash_mc_{corner}")
    sim = ["signoff", "sim", config, "flash", "--corner", corner, "--at", f"speed={speed}",
           "--samples", str(samples), "-j", "2", "--out", out_dir]
    rc = 0
    if collect:
        stamp = os.path.getmtime(os.path.join(ROOT, out_dir))
        date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    else:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        rc = subprocess.run(sim, cwd=ROOT).returncode

    def number(run):                                        # signoff's folder CORNER_..._sample_N
        m = re.search(r"sample_(\d+)/?$", run)
        return int(m.group(1)) if m else -1
    runs = sorted(glob.glob(os.path.join(ROOT, out_dir, "spec", "flash", f"{corner}_*sample_*")),
                  key=number)
    if len(runs) != samples:
        sys.exit(f"flash.py: {' '.join(sim)} left {len(runs)} sample folders for {samples} samples "
                 f"(exit {rc})")
    rows, dev, failed = [], {j: [] for j in range(flash.N)}, 0
    for run in runs:
        k, seed = number(run), seed_of(run)
        table = os.path.join(run, "flash.csv")
        if not os.path.exists(table):
            failed += 1
            why = failure(run)
            rows += [[k, seed, j, flash.nominal_lsb(j), "", "", "", "", f"run failed: {why}"]
                     for j in range(flash.N)]
            continue
        with open(table) as f:
            for x in csv.DictReader(f):
                rows.append([k, seed, x["q"], x["nominal_lsb"], x["threshold_lsb"], x["dev_lsb"],
                             x["res_lsb"], x["dev_mv"], x["status"]])
                if x["status"] == "ok":
                    dev[int(x["q"])].append(float(x["dev_lsb"]))
    mode = "fast" if float(speed) > 0.5 else "low-power"
    name = f"flash_mc_{corner}.csv" if mode == "fast" else f"flash_mc_{corner}_lp.csv"
    command = " ".join(shlex.quote(a) for a in sys.argv)
    cost = sum(ngspice_seconds(r) for r in runs)
    with open(os.path.join(ROOT, "doc", "records", name), "w", newline="") as f:
        f.write(f"# flash thresholds with mismatch, transistors, {mode} mode, corner {corner}, "
                f"{samples} fixed-seed samples, run {date}: python3 {command} ({' '.join(sim)}"
                f"{', tables read again' if collect else ''}; ngspice {cost:.0f} core-seconds)\n")
        if failed:
            f.write(f"# {failed} of {samples} samples left no table (status); the statistics below "
                    f"are over the others\n")
        for j in range(flash.N):
            d = np.array(dev[j])
            if d.size:
                f.write(f"# q{j}: dev_lsb mean {d.mean():+.3f}, sigma "
                        f"{d.std(ddof=1) if d.size > 1 else 0:.3f}, worst {d[np.argmax(abs(d))]:+.3f} "
                        f"over {d.size} samples\n")
            else:
                f.write(f"# q{j}: no sample measured\n")
        out = csv.writer(f)
        out.writerow(("sample", "seed", "q", "nominal_lsb", "threshold_lsb", "dev_lsb", "res_lsb",
                      "dev_mv", "status"))
        out.writerows(rows)
    print(f"wrote doc/records/{name}")
    if rc != 0 or failed:
        sys.exit(rc or 1)


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="what", required=True)
    sub.add_parser("post")
    r = sub.add_parser("record")
    r.add_argument("--corner", default="tt")
    r.add_argument("--speed", default="1")
    r.add_argument("--config", default="signoff/initpredict.toml")
    m = sub.add_parser("mc")
    m.add_argument("--corner", default="tt")
    m.add_argument("--speed", default="1")
    m.add_argument("--samples", type=int, default=6)
    m.add_argument("--config", default="signoff/initpredict.toml")
    m.add_argument("--collect", action="store_true", help="read the last run's tables again")
    a = p.parse_args()
    if a.what == "post":
        post()
    elif a.what == "record":
        record(a.corner, a.speed, a.config)
    else:
        mc(a.corner, a.speed, a.samples, a.config, a.collect)


if __name__ == "__main__":
    main()
