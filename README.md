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

Every figure below is from the transistor schematic at the typical corner (tt, 1.2 V, 27 C), from
the run named beside it.

RESULTS_TABLE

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
