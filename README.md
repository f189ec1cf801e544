# initpredict

initpredict is an extrapolating ADC for a microcontroller's sensor inputs on IHP SG13G2 at 1.2 V.
A digital predictor guesses each sample, p = 2y[n-1] - y[n-2], a 10-bit split-capacitor DAC
subtracts the guess from the sampled input, and only the error is amplified by 8 and quantized by a
3-bit StrongARM flash. The result is y = p + 12c - 42. It runs at 1 MS/s for a 20 kHz band (fast,
SPEED = 1) or at 250 kS/s for a 5 kHz band with the bias at one quarter (low power, SPEED = 0).
The datasheet, doc/datasheet.md, gives its use: pins, clock and references, start-up, timing and
every row's figure; `make datasheet-plots` makes its plots.

The block diagram is in the datasheet, section Block diagram.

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
| OVR | output | input beyond full scale: DOUT reads the rail, with DVALID high (datasheet, Overrange) |

The input must be driven differentially about VCM. A single-ended sensor needs a driver, because a
common mode outside VCM ± 0.1 V moves the amplifier's summing nodes with it.

## Results

The figures below are from the CI run of 99d4e06 (.ci/run on a clean clone, 8 cores, empty HOME,
2026-12-25): `signoff run` on signoff/initpredict.toml, signoff/ip_dac.toml and signoff/ip_ota.toml.
The source column says where each comes from: extracted (transistor schematic with the DAC array
extracted from its drawn layout, layout/ip_dac.py), schematic (transistors, no DAC array in the
bench), model (Python model fed by block runs at the same corner and mismatch sample), or logic
(the RTL and its routed netlist). Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, −20 C) and ff_hot
(1.32 V, 85 C). The datasheet has every row with its limit and notes.

| row | figure | limit | corners | source, bench |
|---|---|---|---|---|
| track_tt, track | 6.19 to 6.51 LSB from the first lock, both modes | ≤ 12 | all | extracted, converter |
| power_fast | 29.2 uW (49.7 at ff_hot) | ≤ 50 | tt | extracted, converter |
| power_lp | 10.1 uW (6.12 at ss_cold, 16.8 at ff_hot) | ≤ 14 | tt | extracted, converter |
| model_agree | 0.00 to 0.04 dB | ≤ 1.5 | all | model against extracted, converter |
| lock, stim −1 / 0 / 1 | 24 conversions in every run | ≤ 32 | all | extracted, lock |
| lock_no_false | 0 in every run | 0 | all | extracted, lock |
| bias_settle | 0.22 to 1.40 us | ≤ 20 | all | schematic, bias_enable |
| bias_startup | 0.13 to 1.05 us | ≤ 20 | all | schematic, bias_startup |
| res_gain | 7.84 to 7.89 | 7.6 to 8.4 | all | extracted, residue |
| res_settle_fast | 158 to 226 ns, against the settled output | ≤ 400 | all | extracted, residue |
| res_settle_lp | 417 to 694 ns, against the settled output | ≤ 1600 | all | extracted, residue |
| ota_pm | 88.0 to 92.6° | ≥ 55 | all | extracted, ota_loop |
| cmfb_pm | 89.4 to 92.4° | ≥ 55 | all | extracted, ota_loop |
| cmp_offset | 4.65 mV sigma, 30 samples | ≤ 8 | tt | schematic, comparator |
| sndr_fast | 52.6 to 53.8 dB, 4 samples a corner | ≥ 48 | all | model |
| sndr_lp | 52.8 to 53.6 dB, 4 samples a corner | ≥ 48 | all | model |
| sndr_fast_stretch | 52.6 to 53.8 dB | ≥ 50, gates nothing | all | model |
| model_lock (the project's own row) | 0 conversions not valid, 24 runs | 0 | all | model |
| flash_sense (own row; CI run of 1d801a0) | 0 comparators with their sense inverted | 0 | tt | model |
| track_lost (own row) | 0 conversions out of lock or over 12 LSB after the first lock | 0 | all | extracted, converter |
| model_d_share (own row) | 0.925 to 0.943 of 106 conversions | ≥ 0.85 | all | model against extracted, converter |
| model_residue (own row) | 0.10 to 0.41 LSB rms | ≤ 0.75 | all | model against extracted, converter |
| logic_bench, logic_reset | 0 mismatches, 0 unknown outputs | 0 | | logic, rtl |
| flow_setup_slow / _fast | 17.45 / 18.08 ns | ≥ 0 | slow, fast | logic, flow |
| flow_hold_slow / _fast | 0.31 / 0.10 ns | ≥ 0 | slow, fast | logic, flow |
| flow_route | 0 violations | 0 | | logic, flow |
| res_gain_cm (VCM ± 0.1 V) | 7.87 to 7.89 | 7.6 to 8.4 | ss_cold | extracted, residue |
| res_settle_cm_fast / _lp | 216 to 237 / 653 to 740 ns | ≤ 400 / ≤ 1600 | ss_cold | extracted, residue |
| lock_cm, lock_no_false_cm (stim −1, 0, 1) | 24 conversions; 0 false | ≤ 32, 0 | ss_cold | extracted, lock |
| ip_dac array_gain | 7.967 to 7.972 | 7.6 to 8.4 | all | extracted, array |
| ip_dac array_ls, array_lgnd (the project's own rows) | 0.118 fF, 9.62 fF | ≤ 0.35, ≤ 10.5 fF | all | extracted, array |

initpredict and ip_dac ended SIGNOFF PASS in that run; signoff/ip_ota.toml ends SIGNOFF OPEN until
the OTA is drawn (signoff/pending). The four planted faults were caught in the CI run of 1d801a0:
ovr_rail_next_prediction (logic_bench, 290 mismatches), cmp_gate_reset_phase (cmp_offset, 15 of 30
runs with no value), adc_core_cmp4_inputs_crossed (flash_sense: 1 comparator inverted, its SNDR
33.36 dB) and ip_dac_msb_unit_off_bus (LVS).

Lock runs do not stop ('timestep too small'): reruns 0 in all 15. One converter run, ss_cold in low
power, stopped once and ran through on its second set-up (signoff/pending, converter_stop); one flash
search, in the tt fast converter run's model part, ran again on its second set-up. The cost is not
down: CI's minutes and core-minutes stand unmet in signoff/pending (ci_cost), bench by bench in
doc/records/ci_cost.csv.

Every starting phase of the logic bench's band-edge sine locks within 28 conversions (limit 32;
datasheet, Acquisition and lock).

Records outside CI, each naming its run, are listed in the datasheet: the flash thresholds with all
nine comparators strobed together (within 0.53 LSB of nominal at the three corners; sigma 0.78 to
1.71 LSB over five of six mismatch seeds at tt), the start-up that sets the hold-off, the block benches at
the crossings of the corners, the model's SNDR against sampling rate and residue gain, the recovery
after an overrange and the CI's cost per bench. Rows not met and parts not yet done are listed in
signoff/pending.

## Sign-off

The project needs the `signoff` command. Its last line is the verdict, and only SIGNOFF PASS is
signed off.

On a fresh machine, from the project's root:

    make converter     # the whole converter on transistors at tt, both modes, with its figures
    make test          # every test; the command that .ci/run calls

`make BENCH` runs one bench at the typical corner (converter, lock, startup, bias_enable,
bias_startup, residue, ota_loop, comparator, model, flow, rtl). `make flow` takes the logic through the kit's
stock OpenROAD flow (flow/, output under build/flow) in about 3.5 minutes on two cores. `make gds`
draws the DAC array and `make extract` extracts it for the benches. `signoff run
signoff/initpredict.toml` runs every row at every corner, `signoff run signoff/ip_dac.toml` the
drawn array's DRC, LVS, extraction and rows, and `signoff run signoff/ip_ota.toml` the OTA's own
row (amp_pm), open until the OTA is drawn. Records outside CI: `make flash`, `make flash-mc`,
`make startup-record`, `make crossings`, `make tolerance`, `make ci-cost`, `make overrange-record`, `make model-records`, `make datasheet-plots`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one leaf block a file; adc_core.spice joins them |
| layout/ | the DAC array's gdstk script |
| rtl/ | the logic and its co-simulation wrapper |
| benches/ | ngspice decks, the converter's command bench and its d_cosim interface to the Verilated logic (cosim/), the logic's bench against the model (rtl.py) |
| meas/ | measurement code that turns waveforms into figures |
| flow/ | the logic's OpenROAD flow configuration, its constraints and the slack script |
| tools/ | sizing sweeps (tables/), the DAC netlist generator, record scripts and their configurations |
| signoff/ | sign-off configurations, the specification's limits and the pending list |
| tests/ | unit tests, the logic's Icarus benches (logic/, rtl/), the co-simulation smoke deck, planted faults |
| doc/ | design review, design failures, run records and the layout picture |
| doc/datasheet.md | the datasheet, with its plots beside it in doc/ (tools/datasheet_plots.py) |
