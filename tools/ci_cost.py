"""Core-minutes of each bench in a finished `signoff run`, from its run folders.

A run's time is taken from its first command file to the newest file in its folder. signoff gives
each ngspice run one core, so that wall time is the run's core time.
"""
import argparse
import glob
import os
import sys


def runs(folder):
    """(bench, run name, seconds) for every run folder under folder/spec."""
    out = []
    for run in sorted({os.path.dirname(c) for c in glob.glob(os.path.join(folder, "spec", "*", "*", "*.cmd"))}):
        start = min(os.path.getmtime(c) for c in glob.glob(os.path.join(run, "*.cmd")))
        end = max(os.path.getmtime(p) for p in glob.glob(os.path.join(run, "*")))
        out.append((os.path.basename(os.path.dirname(run)), os.path.basename(run), end - start))
    return out


def main():
    a = argparse.ArgumentParser()
    a.add_argument("folder")
    a.add_argument("--label", default="")
    args = a.parse_args()
    found = runs(args.folder)
    if not found:
        sys.exit(f"ci_cost.py: no run folders under {args.folder}/spec")
    benches = {}
    for bench, _, sec in found:
        n, total, worst = benches.get(bench, (0, 0.0, 0.0))
        benches[bench] = (n + 1, total + sec, max(worst, sec))
    print(f"# core-minutes a bench, {args.label}".rstrip(", "))
    print("bench,runs,core_minutes,longest_run_minutes")
    for bench, (n, total, worst) in sorted(benches.items(), key=lambda kv: -kv[1][1]):
        print(f"{bench},{n},{total / 60:.1f},{worst / 60:.1f}")
    print(f"all,{len(found)},{sum(s for _, _, s in found) / 60:.1f},"
          f"{max(s for _, _, s in found) / 60:.1f}")


if __name__ == "__main__":
    main()
