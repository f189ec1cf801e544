"""python3 -m model.sndr PARAMS.json: the model's SNDR of a -1 dBFS tone, from the block runs' parameters."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import adc  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.sndr")
    ap.add_argument("params", help="parameter file (JSON) from the block runs")
    ap.add_argument("--seed", type=int, default=adc.SEED, help="noise generator seed")
    a = ap.parse_args(argv)
    try:
        p = adc.load_params(a.params)
        # two records of fs / 10 conversions (one 10 Hz cycle) and 200 before each: about 1 s of
        # one core fast, 0.3 s low power
        s = adc.sndr_db(p, seed=a.seed)
    except (adc.ParamsError, adc.ModelError) as e:
        sys.exit(f"model.sndr: {e}")
    print(f"sndr_db = {s.db:.3f}")
    print(f"sndr_10hz_db = {s.db_10hz:.3f}")
    print(f"sndr_khz_db = {s.db_khz:.3f}")
    print(f"khz_tone_hz = {s.f_khz:.6g}")
    print(f"worse tone: {s.worse}")
    print(f"invalid_conversions = {s.invalid}")
    if s.invalid:
        print(f"lost lock: {s.invalid} conversions of the two records not valid; the SNDR is of DOUT as "
              f"captured, which holds its last value over them")
    print(f"noise: {p['noise_lsb_rms']:.4g} LSB rms at the sampler, an estimate from .noise; the file says: "
          f"{p['noise_note']}")


if __name__ == "__main__":
    main()
