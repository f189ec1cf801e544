# initpredict

An extrapolating ADC IP on IHP SG13G2 at 1.2 V: a digital predictor guesses each sample, a 10-bit
split-capacitor DAC subtracts the guess, and only the error is amplified by 8 and quantized by a 3-bit
StrongARM flash, at 1 MS/s (fast) or 250 kS/s (low power).

Status: first-cut transistor blocks in progress; the whole converter has not yet run. Open items are
listed in signoff/pending.

## Results (transistor schematic)

| row | figure | limit | run |
|---|---|---|---|
| cmp_offset | 4.68 mV sigma, 30 samples | 8 mV | `signoff sim` comparator at tt |

All other rows are pending (signoff/pending).

## Sign-off

The project needs the `signoff` command. Only a last line of SIGNOFF PASS is signed off.

    signoff run signoff/initpredict.toml                 # every row
    python3 -m unittest discover -s tests                # the tests that .ci/run calls
