# initpredict datasheet

initpredict is an extrapolating 10-bit ADC for a microcontroller's sensor inputs on IHP SG13G2 at
1.2 V. A digital predictor guesses each sample from the last two results, p = 2y[n-1] − y[n-2] plus
a small dither, a 10-bit split-capacitor DAC subtracts the guess from the sampled input, and only
the error is amplified by 8 and quantized by a 3-bit StrongARM flash. The result is y = p + 12c −
42, where c is the flash's count. Because only the error is quantized, the converter must first find
the input (acquisition) and then follows it (tracking).

It has two modes, chosen by the SPEED pin:

| mode | SPEED | sample rate | band | CLK | bias |
|---|---|---|---|---|---|
| fast | 1 | 1 MS/s | 20 kHz | 16 MHz | full |
| low power | 0 | 250 kS/s | 5 kHz | 4 MHz | one quarter |

## Block diagram

```
 INP/INN ──[TG φ1]──┐ bottom plates        top plates (summing nodes)
 VREFP ──[φ2·D]─────┼── split DAC array ────────┬────[Cf = 4 Cu]────┐
 VREFN ──[φ2·D̄]─────┘  10 bit, cap_cmim          └─(−) folded-cascode (+)┴── VOP/VON ──┐
                                    autozero φ1e ──── OTA, SC CMFB to VCM              │ φ2
 VDDA EN SPEED ── constant-gm bias ──┘          ladder taps (φ1) ──┬── Cc ────────────┴── 9 StrongARM
                                              VREFP─[32 R]─VREFN ──┘  per comparator       + SR latch
 CLK (16 fs) RST_N ── logic: sequencer, predictor, y = p + 12c − 42, acquisition ── D[9:0], phases
                                       └── DOUT[9:0] DVALID LOCKED OVR ◄── 7 thermometer + 2 overrange
```

A conversion is 16 clock ticks. The input is sampled on the DAC's bottom plates in phase 1 (ticks 0
to 7) and held when the summing nodes open at tick 6.5. In phase 2 (ticks 7.5 to 15.5) the bottom
plates move to the references as the prediction D sets them, the amplifier settles, and the flash
strobes at tick 14.5. The logic reads the flash at the end of tick 15.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic supply; every run holds it equal to VDDA |
| VREFP, VREFN, VCM | input | board references: 0.8, 0.4 and 0.6 V |
| INP, INN | input | differential input, INP − INN within ±0.4 V, common mode within VCM ± 0.1 V |
| CLK | input | 16 × fs: 16 MHz fast, 4 MHz low power |
| RST_N | input | reset, active low, asynchronous; holds the core in its sampling phase |
| EN | input | bias enable; the logic sees it through a two-flop synchroniser |
| SPEED | input | 1 = fast, 0 = low power; goes to the bias directly |
| DOUT[9:0] | output | result, straight binary, valid while DVALID is high |
| DVALID | output | high for the conversion period after each new result |
| LOCKED | output | high while the converter tracks the input |
| OVR | output | input beyond full scale: DOUT reads the rail, with DVALID high |

Full scale is INP − INN = ±0.4 V (±VR, VR = VREFP − VREFN). Code D stands for −0.4 V + D × 0.8 V /
1023, so one LSB is 782 uV, code 0 is −0.4 V, 1023 is +0.4 V and 0 V falls between codes 511 and
512.

The input must be driven differentially about VCM. A single-ended sensor needs a driver, because a
common mode outside VCM ± 0.1 V moves the amplifier's summing nodes with it. Each input sees the
bottom plates of its side of the array, about 0.34 pF (1023/32 units of about 10.5 fF), in phase 1.
The plates arrive from the reference levels, so the driver takes a charge step at the start of each
conversion and must settle by tick 6.5. Every bench drives each input through 500 Ohm.

## Clock and references

CLK runs at 16 times the sample rate. The logic uses both edges: the falling edge ends sampling
(tick 6.5) and starts phase 2 (tick 7.5) and the strobe (tick 14.5), so each half-tick gap between
phases lasts one clock phase. Every bench drives a 50% duty cycle, with 4 ns edges in the converter
and lock benches and 0.5 ns in their tight set-up; other duty cycles have not been simulated. At 16
MHz the logic, routed by the kit's OpenROAD flow, settles DOUT, DVALID and LOCKED within 80% of a
period of the edge that launches them (the flow's budget of 20% of the period outside the block, 5%
derate).

The board supplies the three references as low-impedance sources; every bench models each as 10 Ohm
with 1 nF at the pin.

| pin | level | load |
|---|---|---|
| VREFP to VREFN | 0.8 V and 0.4 V | the flash ladder, 32 units of 6.25 kOhm (200 kOhm, 2.0 uA); the array's bottom plates, about 0.34 pF a side, switched to VREFP or VREFN at the start of phase 2 through switches of about 1 ns time constant |
| VREFN | 0.4 V | also the nine comparators' gate reset in phase 1, a few fF each |
| VCM | 0.6 V | switched charge only: the far plates of Cf (4 units a side) in phase 1 and the amplifier's switched-capacitor common-mode feedback |

The reference pins' power is part of power_fast and power_lp below. The converter bench prints each
pin's share (p_vrefp_uw, p_vrefn_uw, p_vcm_uw); no record holds it yet.

## Start-up

1. Apply the supplies and references, and run CLK at the mode's rate with SPEED set.
2. Hold RST_N low. The core stays in its sampling phase, so every node has a DC path.
3. Raise EN and RST_N, together or EN first. The bias settles well inside the hold-off
   (bias_settle in Results).
4. Wait for DVALID. After RST_N rises (or EN rises), the logic discards 20 conversions, the
   hold-off (20 us fast, 80 us low power), with DVALID and LOCKED low. Conversion 0 starts on the
   third rising CLK edge after RST_N rises.
5. Acquisition starts at conversion 20. DVALID and LOCKED rise at the start of conversion 21 at the
   earliest; the lock bench locks at 24 or 25 conversions (lock), about 25 us in fast mode.

The hold-off is set from the measured start-up: with EN and reset rising together at mid-scale, the
amplifier's outputs settle (common mode within 10 mV, residue within a quarter LSB) in 12 to 16
conversions at the three corners in both modes, 16 at ff_hot in fast mode (doc/records/startup.txt,
`make startup-record` on 56f3666). The common-mode feedback starts from the wrong charge while the
bias is off, so the outputs' common mode starts 0.43 to 0.63 V high. A hold-off of 16 let the lock
bench lock once on wrong data at ss_cold (CI run of 6687b3f); 20 gives none (lock_no_false).

When EN falls, the bias turns off, and DVALID and LOCKED fall on the first CLK edge at which the
synchronised EN is low. When EN rises again, the conversion in progress is discarded and then 20
more.

**SPEED changes.** At SPEED = 0 the bias is a quarter, and the residue settles in up to 1.3 us,
longer than the fast mode's amplification (437.5 ns, tick 7.5 to 14.5 at 16 MHz). So slow the clock
to 4 MHz before setting SPEED = 0, and set SPEED = 1 before raising the clock to 16 MHz. SPEED goes
to the bias unsynchronised, and the logic does not see it. A change of SPEED or of the clock while
converting has not been simulated; DVALID is the only sign of a valid result.

## Logic

The logic (rtl/ip_logic.sv) runs every phase from flops on CLK. Tick k runs from the k-th rising
CLK edge of a conversion to the next; k.5 is the falling edge inside it.

| output | ticks | made by |
|---|---|---|
| P1, sampling: bottom plates on the input | 0 to 7 | a rising-edge flop |
| P1E, autozero: summing nodes closed | 0.5 to 6.5 | a falling-edge flop: opens half a tick before P1 falls (bottom-plate sampling) |
| P2, amplification: bottom plates on the DAC | 7.5 to 15.5 | a falling-edge flop: half-tick gaps to P1 |
| DP, DN = P2 · D, P2 · D̄ | 7.5 to 15.5 | falling-edge flops beside P2 |
| STB, flash strobe | 14.5 to 15 | the AND of a falling-edge flop (14.5 to 15.5) and a rising-edge flop (14 to 15), which never switch on the same edge, so it cannot glitch |

The flash's latches hold their decision after STB. The logic reads them on the rising edge that
ends tick 15, forms the result and the next prediction there, and changes D only there, while P2 is
low.

From the residue r = x − p (LSB) the flash gives c = q1 + … + q7 (0 to 7), under = not q0 (r ≤ −48)
and over = q8 (r > 48). The result is y = p + 12c − 42, the mid-point of the decided 12-LSB bin,
clamped to 0 to 1023; the history holds clamped results. In tracking, p = 2y[n−1] − y[n−2] + d,
clamped. The dither d (−6 to 5, one flash bin) keeps the grid p − 42 + 12c from repeating along a
slow input, which would make the quantization error tonal; the same p drives the DAC and the
reconstruction, so d is subtracted exactly. d = floor(12 s / 256) − 6, where s is the top byte of a
16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed ACE1h) stepped on every rising CLK edge; its period,
65535, is odd, so the sequence sampled once a conversion keeps the full period.

RST_N low clears every flop at once and holds phase 1 (P1 and P1E high, every other output low), so
the core's nodes keep a DC path. Two flops synchronise the release, and P1 and P1E stay high from
reset into conversion 0. EN passes through two flops. No flop has an initial value or an unknown
source.

## Output timing

DOUT and DVALID change together on the rising CLK edge that starts the next conversion (the edge
that ends tick 15). The result of the input sampled at tick 6.5 of conversion n appears at the start
of conversion n + 1, 9.5 ticks later: 594 ns in fast mode, 2.375 us in low power. DVALID is a level:
high for the whole conversion period after each new DOUT, so it stays high while tracking. Sample
DOUT on any later CLK edge of a period in which DVALID is high, for example the falling edge.

| signal | changes on | holds |
|---|---|---|
| DOUT[9:0] | the rising CLK edge that ends tick 15, after an in-range conversion | the last in-range result |
| DVALID | the same edge | high for the period after each new DOUT |
| LOCKED | the same edge; falls on any CLK edge when EN is low | high while tracking |
| OVR | the same edge | high for the period after a result read at a rail beyond full scale |

## Acquisition and lock

After the hold-off the prediction starts at mid-scale (512). While the residue lies beyond the
flash's range of ±48 LSB, each overrange moves the prediction towards the input by 256 LSB, then
128, then 96 on every further one. The floor of 96 LSB is the width of the in-range window, so a step
never jumps across a still input, and it outruns a band-edge sine (at most 64 LSB a conversion at
full scale). The first in-range conversion loads both history registers with its result, so
prediction resumes with zero slope, and DVALID and LOCKED rise.

A steep input overruns that zero slope at once: the next conversion overranges by its slope (36 to
64 LSB a conversion). Then the prediction moves 96 LSB towards it, two conversions of such a slope,
and keeps the first result in its history. The next in-range result fills the missed conversion
with the mid-point of the two, so tracking resumes with the slope measured over them. If that
conversion overranges too, acquisition goes on from 256 LSB. In tracking the prediction
extrapolates the last two results. A −1 dBFS sine at the band edge (20 kHz at 1 MS/s, 5 kHz at 250
kS/s) stays within the flash's range (lock bench, stim 0; model records).

Any residue beyond ±48 LSB during tracking, from a step or a slope the predictor cannot follow,
sends the converter back to acquisition: DVALID and LOCKED fall and DOUT keeps its last result until
the next in-range conversion. In the logic's own bench (`make logic-icarus`, phase_sweep) a −1 dBFS
band-edge sine locks from every one of 360 starting phases at the first acquisition step within 28
conversions from reset (limit 32); before the slope rule and the 96-LSB floor, 20 phases needed 33 to
37 (Design failures, 'Late lock from some phases of a band-edge sine'). On transistors, after the
change, the lock bench locked in 24 conversions in all nine runs of rows lock and lock_cm at
ss_cold (stim −1, 0, 1 at VCM and at VCM ± 0.1 V) and in the three at tt (stim 0), with no
conversion locked on wrong data and no rerun (`signoff sim signoff/initpredict.toml lock --corner
ss_cold --at stim=-1,0,1` and `--corner tt --at stim=0`, the logic of 065ba18, extracted DAC array).
Lock is measured in fast mode only.

## Overrange

When the input lies more than 48 LSB beyond either end of the range, the flash's overrange comparator
fires while the prediction already sits at that end. DOUT then reads the rail (1023 or 0), DVALID and
OVR are high and LOCKED is low for that conversion period, and acquisition goes on at the rail. Up to
48 LSB beyond an end the loop stays in range, so DOUT reads the rail with LOCKED high and OVR low.
While acquisition steps towards the rail, DVALID is low.

| condition | DOUT | DVALID | LOCKED | OVR |
|---|---|---|---|---|
| in range, tracking | a new result each conversion | high | high | low |
| residue beyond ±48 LSB inside full scale | the last result | low | low | low |
| input more than 48 LSB beyond full scale, prediction at that rail | the rail, 0 or 1023 | high | low | high |

| input comes back to | conversions to a locked result within 12 LSB, at most |
|---|---|
| within 48 LSB of the rail it left | 5 |
| mid-scale | 6 |
| the opposite end | 12 |

Recovery counts conversions from the first one back inside the range to the first with DVALID and
LOCKED high and |DOUT − x| ≤ 12 LSB, from which every later one stays so. The figures are from the
reference model in the ideal loop, both rails, 30 to 600 LSB beyond for 1 to 100 conversions and 16
dither phases (`make overrange-record` on commit 065ba18, doc/records/overrange_recovery.csv). The
worst case is the return to the opposite end after 10 or more conversions beyond the range, because
the acquisition step then sits at its floor of 96 LSB. The rtl bench checks the RTL against the
model on such steps, and the co-simulation smoke deck reads OVR at both rails.

## Results

Every figure is from the CI run of 99d4e06 (.ci/run on a clean clone, 2026-12-25), `signoff run` on
signoff/initpredict.toml, signoff/ip_dac.toml and signoff/ip_ota.toml; the run column names the
bench. initpredict and ip_dac ended SIGNOFF PASS; ip_ota is not drawn yet (SIGNOFF OPEN).
Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, −20 C) and ff_hot (1.32 V, 85 C); "all" is the three.
The flow rows are timed at the flow's own slow and fast corners. The last thirteen rows are the project's
own, from its design reviews (S2, M4, M6, S3, R5, N3, N4); the others are the specification's.
flash_sense is from the CI run of 1d801a0, which added it.

| row | figure | limit | value | corners | source | run |
|---|---|---|---|---|---|---|
| track_tt | worst \|DOUT − x\| from the first lock, fast / low power | ≤ 12 LSB | 6.19 / 6.19 LSB | tt | extracted | CI 99d4e06, converter |
| track | as track_tt, both modes | ≤ 12 LSB | 6.19 to 6.51 LSB (6.51 at ff_hot, low power) | all | extracted | CI 99d4e06, converter |
| power_fast | power into VDDA and the references, fast | ≤ 50 uW | 29.2 uW (49.7 at ff_hot) | tt | extracted | CI 99d4e06, converter |
| power_lp | as power_fast, low power | ≤ 14 uW | 10.1 uW (6.12 at ss_cold, 16.8 at ff_hot) | tt | extracted | CI 99d4e06, converter |
| model_agree | model against transistors, RMS error ratio | ≤ 1.5 dB | 0.00 to 0.04 dB (0.04 at ff_hot, low power) | all | model against extracted | CI 99d4e06, converter |
| lock | conversions to lock, stim −1 / 0 / 1 | ≤ 32 | 24 / 24 / 24 | all | extracted | CI 99d4e06, lock |
| bias_settle | bias within 2% after EN | ≤ 20 us | 0.22 to 1.40 us | all | schematic | CI 99d4e06, bias_enable |
| bias_startup | bias within 2% after a supply ramp | ≤ 20 us | 0.13 to 1.05 us | all | schematic | CI 99d4e06, bias_startup |
| res_gain | residue gain | 7.6 to 8.4 | 7.84 to 7.89 | all | extracted | CI 99d4e06, residue |
| res_settle_fast | residue within 0.5% of its settled value, fast | ≤ 400 ns | 158 to 226 ns | all | extracted | CI 99d4e06, residue |
| res_settle_lp | residue within 0.5% of its settled value, low power | ≤ 1600 ns | 417 to 694 ns | all | extracted | CI 99d4e06, residue |
| ota_pm | phase margin, differential loop | ≥ 55° | 88.0 to 92.6° | all | extracted | CI 99d4e06, ota_loop |
| cmfb_pm | phase margin, common-mode loop | ≥ 55° | 89.4 to 92.4° | all | extracted | CI 99d4e06, ota_loop |
| cmp_offset | comparator offset, sigma of 30 samples | ≤ 8 mV | 4.65 mV | tt | schematic | CI 99d4e06, comparator |
| sndr_fast | SNDR, −1 dBFS, 20 kHz band, 4 samples | ≥ 48 dB | 52.6 to 53.8 dB | all | model | CI 99d4e06, model |
| sndr_lp | SNDR, −1 dBFS, 5 kHz band, 4 samples | ≥ 48 dB | 52.8 to 53.6 dB | all | model | CI 99d4e06, model |
| sndr_fast_stretch | as sndr_fast, stretch goal, gates nothing | ≥ 50 dB | 52.6 to 53.8 dB | all | model | as sndr_fast |
| logic_bench | conversions where the RTL and the model differ | 0 | 0 over 2,800 conversions |  | schematic | CI 99d4e06, rtl |
| logic_reset | outputs unknown after reset | 0 | 0 |  | schematic | CI 99d4e06, rtl |
| flow_setup_slow | worst setup slack, slow corner | ≥ 0 ns | 17.45 ns | flow's slow | extracted | CI 99d4e06, flow |
| flow_hold_slow | worst hold slack, slow corner | ≥ 0 ns | 0.31 ns | flow's slow | extracted | CI 99d4e06, flow |
| flow_setup_fast | worst setup slack, fast corner | ≥ 0 ns | 18.08 ns | flow's fast | extracted | CI 99d4e06, flow |
| flow_hold_fast | worst hold slack, fast corner | ≥ 0 ns | 0.10 ns | flow's fast | extracted | CI 99d4e06, flow |
| flow_route | detailed-route violations | 0 | 0 | flow's | extracted | CI 99d4e06, flow |
| ip_dac array_gain | charge gain of the array alone | 7.6 to 8.4 | 7.967 to 7.972 | all | extracted | CI 99d4e06, array |
| lock_no_false | conversions locked on wrong data, EN and reset together | 0 | 0 in every run | all | extracted | CI 99d4e06, lock |
| model_lock | conversions not valid in the sndr rows' records | 0 | 0 in 24 runs | all | model | CI 99d4e06, model |
| flash_sense | comparators that decide with their sense inverted, fast, no mismatch | 0 | 0 | tt | model | CI 1d801a0, model |
| track_lost | conversions after the first lock out of lock or over 12 LSB off | 0 | 0 in every run | all | extracted | CI 99d4e06, converter |
| model_d_share | share of the agreement window where the model's D equals the transistors' | ≥ 0.85 | 0.925 to 0.943 (106 conversions) | all | model against extracted | CI 99d4e06, converter |
| model_residue | residue at the strobe against the model's, RMS, input LSB | ≤ 0.75 LSB | 0.10 to 0.41 LSB (0.41 at ff_hot, low power) | all | model against extracted | CI 99d4e06, converter |
| res_gain_cm | as res_gain, VCM ± 0.1 V | 7.6 to 8.4 | 7.87 to 7.89 | ss_cold | extracted | CI 99d4e06, residue |
| res_settle_cm_fast | as res_settle_fast, VCM ± 0.1 V | ≤ 400 ns | 216 to 237 ns | ss_cold | extracted | CI 99d4e06, residue |
| res_settle_cm_lp | as res_settle_lp, VCM ± 0.1 V | ≤ 1600 ns | 653 to 740 ns | ss_cold | extracted | CI 99d4e06, residue |
| lock_cm | as lock, VCM ± 0.1 V, stim −1, 0, 1 | ≤ 32 | 24 | ss_cold | extracted | CI 99d4e06, lock |
| lock_no_false_cm | as lock_no_false, on the lock_cm runs | 0 | 0 | ss_cold | extracted | CI 99d4e06, lock |
| ip_dac array_ls | L-to-S coupling beyond the bridge | ≤ 0.35 fF | 0.118 fF | all | extracted | CI 99d4e06, array |
| ip_dac array_lgnd | LSB node to ground | ≤ 10.5 fF | 9.62 fF | all | extracted | CI 99d4e06, array |

"Extracted" means the DAC array extracted from its drawn layout, the rest schematic; the ip_dac rows
are the extracted array alone. On the flow rows it means the routed logic with its extracted wiring,
and on the logic rows "schematic" means the RTL. The model rows run the model of the next section.

The residue settling at ss_cold, the worse of the two amplifications that res_settle measures in
each mode, is in doc/residue_settling.png (`make datasheet-plots`, tools/datasheet_plots.py, from
`signoff sim signoff/initpredict.toml residue --corner ss_cold --out build/plots/residue_ss_cold` on
the commit named in its footer): 226 ns fast and 694 ns low power, the CI figures. The drawn array
is in [doc/ip_dac_layout.png](ip_dac_layout.png) (`make layout-png`, tools/plot_layout.py).

![residue settling, ss_cold](residue_settling.png)

## Model

model/adc.py is the converter at conversion level: a sampler with kT/C noise, the DAC's ten bit
weights, the residue amplifier's gain and single-pole settling over the amplification time, and the
nine flash comparators (threshold and sense), around model/logic_ref.py, the bit-exact reference of
the logic that the rtl bench checks. The kT/C noise is an estimate from .noise, not a transient
figure. The model leaves out the reference's settling, clock jitter, the amplifier's non-linearity
and the comparators' metastability. `python3 -m model.sndr PARAMS.json` prints the SNDR of a −1 dBFS
tone: the worse of a 10 Hz and an in-band kHz tone, coherent over one 10 Hz cycle. Where the loop
loses lock in a record, the SNDR is of DOUT as captured (it holds its last value while DVALID is low)
and invalid_conversions gives their count, which row model_lock holds at 0.

Its parameters come from block runs on transistors at the same corner and mismatch sample, made by
the model bench itself (benches/model_bench.py, benches/blocks.py):

| parameter | block run |
|---|---|
| bit weights | the extracted DAC array alone, small-signal (benches/array.sp), both sides' mean |
| thresholds, senses | the whole analog core, one decision a conversion, nine interleaved searches of 3, 1.5 and 0.75 LSB with all nine comparators strobed together on the amplifier's output (28 conversions); a comparator outside the first search gets a second one over the whole range in both senses |
| gain | the same conversions: the output at the strobe against the residue, divided by the settling factor |
| settling | the same conversions: the largest residues' settling to 0.5% |
| sampled noise | .noise of the sampled input in the sampling phase with RSTN high and CMC held, from 1 Hz to 100 GHz (flicker that autozero removes included), and in quadrature the amplification phase's output noise from 10 kHz over the residue gain |

The converter bench writes the same parameter file at its corner and runs the model on its own
input from reset; model_agree compares the two RMS reconstruction errors over the conversions after
both have locked.

The spectra below are of the in-band tone with the ideal parameters, made by `make datasheet-plots`
(tools/datasheet_plots.py, which calls model/adc.py's tone_run): doc/spectrum_fast.png from
tests/cases/model_ideal_fast.json (3.01 kHz, SNDR 53.4 dB in 20 kHz) and doc/spectrum_lp.png from
tests/cases/model_ideal_lp.json (1.01 kHz, SNDR 53.4 dB in 5 kHz). The file and the commit are in
each plot's footer.

![model spectrum, fast](spectrum_fast.png)
![model spectrum, low power](spectrum_lp.png)

The SNDR against sampling rate and residue gain, with ideal parameters, is in
[doc/model_sndr_fs.png](model_sndr_fs.png) and [doc/model_sndr_gain.png](model_sndr_gain.png) (`make
model-records`, tools/model_records.py, commit fbe6f51; doc/records/model_sndr.md).

## Records

Records outside CI, each with the run that made it:

| record | what it shows | run |
|---|---|---|
| doc/records/startup.txt | the amplifier's start-up with EN and reset rising together at mid-scale, three corners, both modes: 12 to 16 conversions; sets the hold-off | `make startup-record` on 56f3666, 2026-12-25 |
| doc/records/ci_cost.csv | core-minutes and reruns a bench of the CI run's spec part: 751 in all, 97 minutes on 8 cores; one converter rerun and one flash-search rerun, no lock rerun | tools/ci_cost.py on the CI run of 1d801a0 |
| doc/records/converter_tolerance.csv | the converter (both modes) and lock (three stimuli) benches' step control against the tight set-up, tt: integer figures equal (lock conversions, false locks, reruns 0 on every run); err_max within 0.0016 LSB, power within 0.05%, residue gain within 0.013%; 36 to 41% fewer time points and 36 to 45% less analysis time. The -20 dBFS sine, which stopped an earlier set-up, ran with the step control only: no rerun, err_max 6.40 LSB | `make tolerance` on c2f2eb8, 2026-12-25 (the record made again from that run's printout and logs after a fix of the tool's log search, `tools/tolerance.py --reread`) |
| doc/records/cmp_offset_mc.csv | one comparator's offset, 200 fixed-seed mismatch samples at tt: sigma 4.42 mV, one-sided 95% upper bound 4.82 mV | `make cmp-offset-record` on b669f29, 2026-12-24 |
| doc/records/cmp_offset_breakdown.md | the offset sigma with mismatch on one device group at a time (30 samples, tt), as signed off and for the latch sizes tried | scratch decks from the comparator bench's (`signoff sim`, 30 samples, tt), as signed off on 7c9e9f0 and with the latch sizes tried |
| doc/records/crossings.csv | the block benches once at each crossing of the corners' ranges (ss_cold, ff_hot_lv, ff_hot_wcs, ss_cold_bcs), DAC array extracted as tools/crossings.toml sets it | `make crossings` on 350a93c with the comparator and core changed in the work tree (its header lists them), 2026-12-23 |
| doc/records/flash_tt.csv, flash_ss_cold.csv, flash_ff_hot.csv | the nine flash thresholds, all comparators strobed together on the real amplifier output: within 0.53 LSB of nominal | `make flash` (benches/flash.py record at each corner), 2026-12-23 18:16 UTC |
| doc/records/flash_mc_tt.csv | the same with mismatch at tt, six seeds (one stopped with 'timestep too small'): sigma 0.78 to 1.71 LSB, worst −3.08 LSB | `make flash-mc`, 2026-12-23 18:16 UTC |
| doc/records/overrange_recovery.csv | conversions to a locked result after the input comes back from beyond full scale: at most 12 | `make overrange-record` on 065ba18 |
| doc/records/model_sndr.md, model_sndr_fs.csv, model_sndr_gain.csv | the model's SNDR against sampling rate and residue gain, ideal parameters, and how the gain sweep compares with the method's paper | `make model-records` on fbe6f51 |

The start-up record was made again after the comparators' gates were reset to VREFN: 12 to 16
conversions, against 9 to 12 before.