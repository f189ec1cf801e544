Design review
=============

Reviews: the plan before any circuit (R1 to R6), by reading alone (S1 to S3), the first circuits (L1
to L9), closing the corners (L10), the model (M1 to M6), the flow (F1), the logic (O1) and the
signed-off design (N1 to N12). Figures name their run.
"CI 99d4e06" is the CI run of 99d4e06, every corner (README, Results), "CI 1d801a0" the CI run of
1d801a0, which added row flash_sense; other figures are
transistor schematic at tt unless the row says otherwise. A status other than met names its
signoff/pending entry, review item or run.

.. list-table::
   :header-rows: 1
   :widths: 4 27 7 24 30 8

   * - ID
     - Case
     - Sev.
     - Fix
     - Test, run
     - Status
   * - R1
     - Strobe kickback moves thresholds, up to 7.9 LSB at ss_cold (budget 1.3)
     - serious
     - Threshold in charge (ip_cmp); strobe gate (adc_core)
     - ``make flash``: ≤ 0.53 LSB; ``make flash-mc``: sigma 0.78 to 1.71 (2026-12-23)
     - met
   * - R2
     - Comparator inputs load the OTA beyond 120 fF: late settling or power
     - serious
     - PMOS single pair, 3x caps; OTA sized for 150 fF a side
     - residue, ota_loop, converter with nine real comparators (CI 99d4e06)
     - met
   * - R3
     - Stale slope after acquisition: a band-edge sine never locks
     - serious
     - Both histories take the first in-range result; step 256 to 64
     - lock 24 (CI 99d4e06); every phase: N10
     - met
   * - R4
     - Error budget open; ideal sampler on another scale than the DAC
     - serious
     - Flash ±3VR/4 at the output; one code scale 2VR/1023
     - tests/test_meas.py; converter prints its budget
     - met
   * - R5
     - Bridge's LSB node coupled to S breaks the weights once drawn
     - serious
     - LSB sub-array, bridge apart in dummy rings (ΔCb ≤ Cu/30, Cp ≤ Cu)
     - ip_dac: DRC, LVS clean; array_ls 0.118 fF, array_lgnd 9.62 fF (CI 99d4e06)
     - met
   * - R6
     - CI does not fit its time on a small machine
     - serious
     - Faults on short benches (the crossed comparator on flash_sense, one run); no shared results; cheaper converter (L8)
     - ``make ci-cost``: 97 min, 751 core-min; CI 105 min, faults 7 (CI 1d801a0; aim 45, 200)
     - open: ci_cost
   * - S1
     - Slow tones: tonal quantization error, 46 dB against 48
     - serious
     - Dither −6 to 5 on the prediction; one p for D and y
     - Icarus ramp fills 12 classes; 45.7 dB without, 53.2 with (make test); sndr rows (CI 99d4e06)
     - met
   * - S2
     - Unbiased OTA after EN looks in range: LOCKED on wrong data
     - serious
     - Hold-off of 20 conversions; start-up 9 to 12 (``make startup-record``)
     - lock_no_false 0 (CI 99d4e06); 16 gave 1 at ss_cold (CI 6687b3f)
     - met
   * - S3
     - Input common mode moves the summing nodes: pair starved at ss_cold
     - serious
     - VCM ± 0.1 V, differential drive; gates reset to VREFN
     - res_*_cm, lock_cm, lock_no_false_cm, ss_cold (CI 99d4e06)
     - met
   * - L1
     - d_cosim aliases bit 32 up; node lists LSB first; one name, two domains
     - blocking
     - Ports of 4 + 32 bits, MSB first; d\_ prefix on digital nodes
     - tests/cosim/smoke.cir, every bit
     - met
   * - L2
     - Every phase low in reset: floating nodes, no operating point
     - blocking
     - Core holds phase 1 from RSTN; bridges' undefined level 0
     - every converter, lock and residue run starts in reset
     - met
   * - L3
     - CMFB with no defined start: residue gain read 3.9
     - serious
     - In reset CMC at VBN, outputs at VCM
     - res_gain 7.84 to 7.89 from reset (CI 99d4e06)
     - met
   * - L4
     - Settling measure wrote a file and read the wrong vector
     - serious
     - Settling from the waveform in meas/settle.py
     - tests/test_settle.py: known steps, bad files
     - met
   * - L5
     - bias_startup named a parameter its row does not sweep
     - serious
     - Deck stands alone, runs both modes
     - bias_startup 0.13 to 1.05 us (CI 99d4e06)
     - met
   * - L6
     - No Makefile; CI neither built the logic nor ran every test
     - serious
     - Makefile; .ci/run calls ``make test``
     - .ci/run on a clean clone
     - met
   * - L7
     - Sizing comments disagreed with the devices
     - minor
     - ip_ota, ip_bias comments re-derived
     - read against the netlists
     - met
   * - L8
     - A converter run cost 35 core-minutes
     - serious
     - 4 ns clock edges; reruns on other set-ups
     - ``make ci-cost``: 32 core-min a run (CI 99d4e06)
     - open: ci_cost
   * - L9
     - Passing rows stood in the pending list
     - minor
     - bias_settle, bias_startup, ota_pm, cmfb_pm removed
     - signoff/pending: misses and parts not built
     - met
   * - L10
     - NOR latches metastable at the operating point: Q 0.61 V, 96 uA in reset
     - serious
     - NMOS clears Q while P1E is high
     - flash deck, tt: every Q low, 13.5 uA; converter at every corner (CI 99d4e06)
     - met
   * - M1
     - Thresholds from one long amplification read out of order
     - serious
     - One decision a conversion, interleaved searches
     - model bench: within a bracket of the flash records, tt
     - met
   * - M2
     - Sampled noise read as sqrt(onoise_total): 17.6 LSB rms
     - serious
     - onoise_total printed as is
     - spectrum by hand 0.19 mV; model bench, tt: 0.22 LSB
     - met
   * - M3
     - Gain at the strobe holds the settling, which the model applies again
     - minor
     - Gain divided by the settling factor
     - benches/blocks.py, parameters()
     - met
   * - M4
     - A far or crossed comparator lies outside the first search: no figure
     - serious
     - Second search, whole range, both senses
     - tests/test_model.py; row flash_sense; crossed fault caught on it (CI 1d801a0)
     - met
   * - M5
     - Residue within ±12 LSB: SNDR blind to the outer comparators (q3 on q5's taps: 49.4 to 50.3 dB, scratch, 2 samples)
     - note
     - None: SNDR rests on the DAC and middle comparators
     - planted fault on the middle comparator
     - noted
   * - M6
     - Model stopped on a loss of lock: fault unmeasured in 6 of 12 (CI aa45831)
     - serious
     - SNDR of DOUT as captured; row model_lock
     - fault 31.3 to 39.4 dB, caught (CI 32d8704)
     - met
   * - F1
     - Hold slack at the flow's fast corner 0.097 ns
     - minor
     - None: met with the 5% derate; LFSR flop to flop
     - rows flow_hold_fast, flow_hold_slow
     - met
   * - O1
     - Input beyond full scale: DOUT stuck, DVALID low
     - serious
     - DOUT at the rail, OVR and DVALID high, LOCKED low
     - rtl bench; smoke deck; recovery ≤ 17 (``make overrange-record``)
     - met
   * - N1
     - Settling read against the output at the strobe: 369 ns was 400
     - serious
     - Read against the settled output; OTA branches doubled
     - res_settle 158 to 226 / 417 to 694 ns (CI 99d4e06)
     - met
   * - N2
     - Comparator offset 7.34 mV (30 samples) could not show 8 mV
     - serious
     - Latch NMOS 2u/1u, PMOS 3u/0.3u
     - cmp_offset 4.65 mV (CI 99d4e06); 4.42 mV over 200 (b669f29)
     - met; cost: converter_stop
   * - N3
     - Tracking read from the last re-lock: 10 conversions 95.5 LSB off passed
     - serious
     - err_max from the first lock; row track_lost
     - tests/test_meas.py, test_converter_bench.py; track_lost 0 (CI 99d4e06)
     - met
   * - N4
     - Agreement window down to 2 conversions; RMS blind to gain 6 to 9.5
     - serious
     - Window from the later first lock, ≥ 64, both locked; rows model_d_share, model_residue
     - d_share 0.925 to 0.943, residue 0.10 to 0.41 LSB (CI 99d4e06)
     - met
   * - N5
     - blocks.py and the converter's figures untested: noise ×2 passed
     - serious
     - Known-answer tests on synthetic flash, noise, array and converter files
     - tests/test_blocks.py, test_converter_bench.py: 27 mutants, each fails
     - met
   * - N6
     - Offset search passed a dead comparator (−31.97 mV, sigma 0)
     - serious
     - Search ending at an end fails the run
     - tests/test_comparator_bench.py; fault caught, 15 of 30 (CI 99d4e06)
     - met
   * - N7
     - Noise deck held RSTN low, left out the amplification
     - minor
     - RSTN high; amplification noise added
     - 0.29 to 0.40 LSB rms (CI 99d4e06)
     - met
   * - N8
     - NMOS cascodes out of saturation at ±300 mV, ff_hot
     - serious
     - VCN diode 0.6u/12u; ICN half in low power
     - ±380 mV: ≥ 37 mV cascodes, ≥ 35 mV sinks (ota_loop, 72ac3dc)
     - met
   * - N9
     - Block benches: OTA load 80 fF, phases from ideal sources
     - minor
     - Eight switched comparator inputs; phases through 1 kOhm
     - cin_ff 11.2 fF at tt (b669f29)
     - met
   * - N10
     - Lock: 20 of 360 starting phases take 33 to 37 conversions
     - minor
     - Overrange after one result read as slope; step floor 96 LSB; hold-off 20 kept
     - Icarus sweep: worst 28, gated ≤ 32; lock 24, false 0 in all 15 (CI 99d4e06)
     - met
   * - N11
     - Most converter and lock runs stopped: CI 90 min, 420 to 560 core-min
     - serious
     - trtol 1; every edge's end a breakpoint
     - lock reruns 0 of 15, converter 1 (CI 99d4e06)
     - open: converter_stop
   * - N12
     - Facts repeated and disagreeing; a 56-line RTL header; rows to 900 characters
     - minor
     - model/scale.py; benches/benchrun.py; rows one line; failures as symptom, cause, fix, table
     - tests/test_benchrun.py; flash mismatch from its record; OVR on the block diagram
     - met

Design failures behind the rows (case, cause, fix and what was tried):

- R1: Design failures, 'Flash thresholds moved by the strobe's kickback'
- R2, N1: Design failures, 'Residue settling read against the output at the strobe'
- R2, N1: Design failures, 'Residue amplifier short of its settling aim against the settled output'
- R6, L8: Design failures, 'A converter run cost 35 core-minutes'
- R6: Design failures, 'CI over its two hours'
- S2: Design failures, 'The CMFB starts from the wrong charge when EN and reset rise together'
- S3: Design failures, 'False lock at the top of the common-mode range'
- L1: Design failures, 'Co-simulated outputs above bit 31 copied bits 0 to 3'
- L2: Design failures, 'Operating point of the core in reset'
- L3: Design failures, 'CMFB started from an arbitrary charge'
- L10: Design failures, 'The comparators' latches sat at their metastable point'
- M1: Design failures, 'Flash thresholds from one long amplification read out of order'
- M2: Design failures, 'Sampled noise read as 17.6 LSB'
- M4: Design failures, 'Flash thresholds off under trap'
- M6: Design failures, 'The model gave no figure when its loop lost lock'
- N2: Design failures, 'Comparator offset over its budget'
- N2: Design failures, 'A converter stop in the enlarged comparator's latch'
- N6: Design failures, 'The comparator bench passed a dead comparator'
- N7: Design failures, 'Sampled noise taken in reset'
- N8: Design failures, 'NMOS cascodes out of saturation at ff_hot'
- N9: Design failures, 'The comparator's load on the OTA outputs'
- N10: Design failures, 'Late lock from some phases of a band-edge sine'
- N11: Design failures, 'Timestep too small'
- N11: Design failures, 'Timestep too small was a NaN'
- N11: Design failures, 'Timestep too small at a PULSE edge'
- N11: Design failures, 'The logic's clock in the digital domain'
