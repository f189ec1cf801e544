"""Bench model: block runs at the corner and sample, then the Python model's SNDR (sndr_db)."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blocks  # noqa: E402


def main():
    try:
        run = blocks.env("SIGNOFF_DIR")
        speed = int(round(float(blocks.env("SIGNOFF_SPEED"))))
        corner = blocks.env("SIGNOFF_CORNER")
        seed = os.environ.get("SIGNOFF_SEED")
        sample = int(seed) if seed else None
        p, th_lsb = blocks.parameters(run, speed, corner, sample)
    except blocks.BlockError as e:
        sys.exit(f"model_bench.py: {e}")
    print(f"res_gain = {p['res_gain']:.5f}")
    print(f"res_settle_ns = {p['res_settle_ns']:.2f}")
    print(f"noise_lsb_rms = {p['noise_lsb_rms']:.4f}")
    print(f"inverted_comparators = {sum(p['inverted'])}")
    print(f"flash_reruns = {blocks.RERUNS}")
    for j, (mv, lsb) in enumerate(zip(p["thresholds_mv"], th_lsb)):
        print(f"th{j}_mv = {mv:.2f}")
        print(f"th{j}_lsb = {lsb:.3f}")
    for k, w in enumerate(p["dac_weights_lsb"]):
        print(f"w{k}_lsb = {w:.4f}")
    if "--blocks" in sys.argv:
        return
    rc = subprocess.run([sys.executable, "-m", "model.sndr", os.path.join(run, "params.json")],
                        cwd=ROOT).returncode
    if rc != 0:
        sys.exit(f"model_bench.py: the model failed (exit {rc})")


if __name__ == "__main__":
    main()
