"""Figures of bench residue (post script): reads residue.txt in SIGNOFF_DIR, prints name = number."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas import settle  # noqa: E402
from meas import wave  # noqa: E402
from model.scale import LSB_V, VCM  # noqa: E402

# x - p of conversions 1..4 as benches/residue.sp drives D (code 976 against 929, 1023, 929, 1023)
RESIDUES_LSB = (47, -47, 47, -47)


def main():
    run = os.environ.get("SIGNOFF_DIR") or "."
    path = os.path.join(run, "residue.txt")
    try:
        f = settle.residue_figures(path, RESIDUES_LSB, LSB_V)
    except (settle.SettleError, wave.WaveError) as e:
        sys.exit(f"residue_post.py: {e}")
    cm = f["vocm_v"]
    print(f"gain = {f['gain']:.5f}")
    print(f"settle_ns = {f['settle_ns']:.2f}")
    print(f"settle_pos_ns = {f['settle_each_ns'][0]:.2f}")
    print(f"settle_neg_ns = {f['settle_each_ns'][1]:.2f}")
    # the settled output against the output at the nominal strobe, and the tail's time constant
    print(f"gain_strobe = {f['gain_strobe']:.5f}")
    print(f"short_pct = {max(f['short_pct']):.4f}")
    print(f"tail_tau_ns = {max(f['tail_tau_ns']):.2f}")
    print(f"drift_mv_us = {max(f['drift_mv_us'], key=abs):.4f}")
    # CMFB: output common mode at the last strobe, and its change since the last equal residue
    print(f"vocm_mv = {1e3 * (cm[-1] - VCM):.2f}")
    print(f"vocm_step_mv = {1e3 * (cm[-1] - cm[-3]):.2f}")


if __name__ == "__main__":
    main()
