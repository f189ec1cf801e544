"""The block benches once at each crossing corner of tools/crossings.toml, a record outside CI.

A figure that is not printed, or a run that failed, fails its line. A row with samples judges the
nominal run's |offset| by the bound of its sigma.
"""
import argparse
import csv
import datetime
import io
import itertools
import os
import re
import resource
import shlex
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "tools/crossings.toml"
CORNERS = ("ss_cold", "ff_hot_lv", "ff_hot_wcs", "ss_cold_bcs")
BENCHES = ("bias_enable", "bias_startup", "residue", "ota_loop", "comparator")
COLUMNS = ("bench", "corner", "figure", "value", "limit", "pass")
RUN = re.compile(r"^(\w+) (\w+)((?: [\w.]+=\S+)*)( mismatch)?: (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes (paths from the project's root)."""
    with open(os.path.join(ROOT, config), "rb") as f:
        table = tomllib.load(f)
    found = []
    inc = table.get("include", [])
    for path in [inc] if isinstance(inc, str) else inc:
        found += rows_of(path)
    return found + table.get("spec", [])


def expected(rows, benches):
    """(bench, at, figure, row) for each run that the rows ask of these benches, at sorted as tuples."""
    out = []
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if bench not in benches:
            continue
        at = row.get("at", {})
        names = sorted(at)
        lists = [at[n] if isinstance(at[n], list) else [at[n]] for n in names]
        for values in itertools.product(*lists):
            out.append((bench, tuple(zip(names, map(float, values))), figure, row))
    return out


def parse(text):
    """{(bench, corner, at): figures dict or fault string} from signoff sim's printout."""
    runs = {}
    for line in text.splitlines():
        m = RUN.match(line.strip())
        if not m or m[1] == "row" or m[4]:
            continue
        at = []
        for word in m[3].split():
            name, value = word.split("=", 1)
            try:
                at.append((name, float(value)))
            except ValueError:
                at.append((name, value))
        key = (m[1], m[2], tuple(sorted(at)))
        runs[key] = figures(m[5])
    return runs


def figures(payload):
    """name=value, ... as {name: (least, greatest) or None}; any other text is the run's fault.

    A name printed more than once in a run shows as least..greatest, and both are judged."""
    payload = re.sub(r" and \d+ more$", "", payload)
    out = {}
    for item in payload.split(", "):
        m = FIGURE.match(item)
        if not m:
            return payload
        try:
            ends = tuple(float(word) for word in m[2].split(".."))
            out[m[1]] = (ends[0], ends[-1]) if len(ends) in (1, 2) else None
        except ValueError:
            out[m[1]] = None
    return out


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("samples"):
        return f"|x| <= {row['max']:g}{unit} ({row['name']}'s bound on its {row['statistic']}; nominal run)"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    return f">= {row['min']:g}{unit}"


def judge(value, row):
    if row.get("samples"):
        return abs(value) <= row["max"]
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def record(runs, rows, corners, benches):
    """The record's lines (COLUMNS) and the number that fail."""
    lines, failed = [], 0
    for corner in corners:
        for bench, at, figure, row in sorted(expected(rows, benches), key=lambda e: (benches.index(e[0]), e[1])):
            got = runs.get((bench, corner, at))
            name = " ".join([bench, *(f"{k}={v:g}" for k, v in at)])
            if got is None:
                value, ok = "not run", False
            elif isinstance(got, str):
                value, ok = f"run failed: {got}", False
            elif figure not in got:
                value, ok = "not printed", False
            elif got[figure] is None:
                value, ok = "not a number", False
            else:
                lo, hi = got[figure]
                value = f"{lo:.5g}" if lo == hi else f"{lo:.5g}..{hi:.5g}"
                ok = judge(lo, row) and judge(hi, row)
            failed += not ok
            lines.append((name, corner, figure, value, limit_text(row), "pass" if ok else "FAIL"))
    return lines, failed


def provenance(paths=("spice", "benches", "meas")):
    """The commit, and the files under paths that differ from it in the work tree."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout if done.returncode == 0 else None
    head = (git("rev-parse", "--short", "HEAD") or "").strip() or None
    changed = git("status", "--porcelain", "--", *paths)
    if head is None or changed is None:
        return "commit unknown"
    files = sorted(line[3:] for line in changed.splitlines())
    return f"commit {head}" + (f", work tree differs in {' '.join(files)}" if files else "")


def write(lines, header, path):
    buf = io.StringIO()
    buf.write(f"# {header}\n")
    out = csv.writer(buf, lineterminator="\n")
    out.writerow(COLUMNS)
    out.writerows(lines)
    if path:
        with open(path, "w") as f:
            f.write(buf.getvalue())
    sys.stdout.write(buf.getvalue())


def main():
    a = argparse.ArgumentParser()
    a.add_argument("mode", choices=("run", "table"))
    a.add_argument("printout", nargs="?", help="table: a saved printout of signoff sim")
    a.add_argument("--config", default=CONFIG)
    a.add_argument("--corners", default=",".join(CORNERS))
    a.add_argument("--benches", default=",".join(BENCHES))
    a.add_argument("-j", default="2", help="cores for signoff sim (one ngspice run each)")
    a.add_argument("-o", help="the record (csv); default: standard output only")
    args = a.parse_args()
    corners, benches = args.corners.split(","), args.benches.split(",")
    rows = rows_of(args.config)
    if args.mode == "run":
        sim = ["signoff", "sim", args.config, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", args.j]
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        where = provenance()
        done = subprocess.run(sim, cwd=ROOT, capture_output=True, text=True)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = done.stdout + done.stderr
        os.makedirs(os.path.join(ROOT, "build", "crossings"), exist_ok=True)
        with open(os.path.join(ROOT, "build", "crossings", "sim.out"), "w") as f:
            f.write(text)
        sys.stderr.write(text)
        header = (f"generated by tools/crossings.py: block benches at the crossings, transistor schematic with the DAC array extracted, "
                  f"one run each; run {date} on {where}: {shlex.join(sim)} (exit {done.returncode}, "
                  f"{used.ru_utime + used.ru_stime:.0f} core-seconds)")
    else:
        if not args.printout:
            sys.exit("crossings.py: table needs the printout of signoff sim")
        with open(args.printout) as f:
            text = f.read()
        header = f"generated by tools/crossings.py from {args.printout}"
    lines, failed = record(parse(text), rows, corners, benches)
    if not lines:
        sys.exit("crossings.py: no row reads these benches")
    write(lines, header, args.o)
    if failed:
        sys.exit(f"crossings.py: {failed} of {len(lines)} lines fail")


if __name__ == "__main__":
    main()
