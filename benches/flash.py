"""Flash thresholds on the whole core (bench flash, a record run: no row).

    python3 benches/flash.py post                    # signoff's post script of bench flash
    python3 benches/flash.py record --corner tt      # signoff sim, then doc/records/flash_tt.csv
"""
import argparse
import csv
import datetime
import glob
import os
import resource
import shlex
import subprocess
import sys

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


def main():
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="what", required=True)
    sub.add_parser("post")
    r = sub.add_parser("record")
    r.add_argument("--corner", default="tt")
    r.add_argument("--speed", default="1")
    r.add_argument("--config", default="signoff/initpredict.toml")
    a = p.parse_args()
    if a.what == "post":
        post()
    else:
        record(a.corner, a.speed, a.config)


if __name__ == "__main__":
    main()
