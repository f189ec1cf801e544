# initpredict

initpredict is an extrapolating ADC for a microcontroller's sensor inputs on IHP SG13G2 at 1.2 V.
A digital predictor guesses each sample, p = 2y[n-1] - y[n-2], a 10-bit split-capacitor DAC
subtracts the guess from the sampled input, and only the error is amplified by 8 and quantized by a
3-bit StrongARM flash. The result is y = p + 12c - 42. It runs at 1 MS/s for a 20 kHz band (fast,
SPEED = 1) or at 250 kS/s for a 5 kHz band with the bias at one quarter (low power, SPEED = 0).

```
 INP/INN ──[TG φ1]──┐ bottom plates        top plates (summing nodes)
 VREFP ──[φ2·D]─────┼── split DAC array ────────┬────[Cf = 4 Cu]────┐
 VREFN ──[φ2·D̄]─────┘  10 bit, cap_cmim          └─(−) folded-cascode (+)┴── VOP/VON ──┐
                                    autozero φ1e ──── OTA, SC CMFB to VCM              │ φ2
 VDDA EN SPEED ── constant-gm bias ──┘          ladder taps (φ1) ──┬── Cc ────────────┴── 9 StrongARM
                                              VREFP─[32 R]─VREFN ──┘  per comparator       + SR latch
 CLK (16 fs) RST_N ── logic: sequencer, predictor, y = p + 12c − 42, acquisition ── D[9:0], phases
                                       └── DOUT[9:0] DVALID LOCKED    ◄── 7 thermometer + 2 overrange
```

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic supply |
| VREFP, VREFN, VCM | input | board reference: 0.8, 0.4 and 0.6 V |
| INP, INN | input | differential input, INP − INN within ±0.4 V, common mode within VCM ± 0.1 V |
| CLK | input | 16 × fs: 16 MHz fast, 4 MHz low power |
| RST_N | input | reset, active low; holds the core in its sampling phase |
| EN | input | bias enable |
| SPEED | input | 1 = fast, 0 = low power |
| DOUT[9:0] | output | result, valid while DVALID is high |
| DVALID, LOCKED | output | new result; tracking |

The input must be driven differentially about VCM. A single-ended sensor needs a driver, because a
common mode outside VCM ± 0.1 V moves the amplifier's summing nodes with it.

## Results (transistor schematic)

Every figure below is from the transistor schematic, from one `signoff run signoff/initpredict.toml`
in .ci/run on a clean clone of commit 50fd49d (8 cores, 2026-12-22; the run of f3a42b6 gave the same
figures); the run column names the bench. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, −20 C) and
ff_hot (1.32 V, 85 C).

| row | figure | limit | corners | run |
|---|---|---|---|---|
| track_tt, fast / low power | 7.20 / 7.16 LSB | ≤ 12 | tt | converter |
| track, fast / low power | 6.73 to 7.32 LSB where measured | ≤ 12 | tt, ss_cold (low power), ff_hot | converter; ss_cold fast stopped early (pending) |
| power_fast | 18.2 uW | ≤ 50 | tt | converter |
| power_lp | 7.03 uW | ≤ 14 | tt | converter |
| lock, stim −1 / 0 / 1 | 23 to 25 conversions | ≤ 32 | all | lock |
| lock_no_false | 0 conversions | 0 | all | lock |
| bias_settle | 0.14 to 0.71 us | ≤ 20 | all | bias_enable |
| bias_startup | 0.11 to 0.44 us | ≤ 20 | all | bias_startup |
| res_gain | 7.88 to 7.93 | 7.6 to 8.4 | all | residue |
| res_settle_fast | 241 to 298 ns | ≤ 400 | all | residue |
| res_settle_lp | 635 to 954 ns | ≤ 1600 | all | residue |
| ota_pm | 88.4 to 89.1° | ≥ 55 | all | ota_loop |
| cmfb_pm | 84.9 to 87.3° | ≥ 55 | all | ota_loop |
| cmp_offset | 4.70 mV sigma, 30 samples | ≤ 8 | tt | comparator |

The model (SNDR, agreement with the transistors), the logic's own bench and flow, and the drawn
array are not built yet. The flash run (`make flash`, doc/records/flash_tt.csv) finds the outer
thresholds up to 5.2 LSB off at tt because of strobe kickback; the inner ones that tracking uses are
within 1.3 LSB.

Rows not met, not run at every corner, or not built yet are listed in signoff/pending.

## Sign-off

The project needs the `signoff` command. Its last line is the verdict, and only SIGNOFF PASS is
signed off.

On a fresh machine, from the project's root:

    make converter     # the whole converter on transistors at tt, both modes, with its figures
    make test          # every test; the command that .ci/run calls

`make BENCH` runs one bench at the typical corner (converter, lock, bias_enable, bias_startup,
residue, ota_loop, comparator). `signoff run signoff/initpredict.toml` runs every row at every
corner.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one leaf block a file; adc_core.spice joins them |
| rtl/ | the logic and its co-simulation wrapper |
| benches/ | ngspice decks and the converter's command bench |
| meas/ | measurement code that turns waveforms into figures |
| tools/ | sizing sweeps (tables/) and the DAC netlist generator |
| signoff/ | sign-off configurations, the specification's limits and the pending list |
| doc/ | design review, design failures and run records |
