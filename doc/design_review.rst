Design review
=============

The plan was reviewed before any circuit was drawn (R1 to R6), a second time by reading alone (S1
to S3), and once more on the first circuits (L1 to L9); L10 was found while closing the corners,
M1 to M6 in the review of the model, F1 in the flow and O1 in the logic. The review of the
signed-off design found N1 to N12; N1, N2, N6 to N9, N11 and N12 stand here, N3 to N5 and N10 are
still open (signoff/pending). Each finding below has its failing case,
its severity, the fix (or the reason for none) and the test or run that covers it, with where it
stands now. Figures name the run that made them; all are transistor schematic at the typical corner
unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - A comparator with a signal pair and a threshold pair trips off its threshold once the strobe
       kicks the OTA outputs away from the taps' common mode.
     - serious
     - The threshold is subtracted in charge: two input caps per comparator sample their tap pair in
       phase 1 and move to VOP/VON in phase 2, in front of one PMOS pair (ip_cmp).
     - Flash run, all nine comparators strobed together on the real OTA output (``make flash``,
       record in doc/records/flash_tt.csv). The strobe kickback of the decided comparators moved the marginal one by up to 5.2 LSB at tt, 7.9 LSB at ss_cold and 3.4 LSB at ff_hot (budget 1.3 LSB). Fix: adc_core's strobe gate opens the far plates from VOP/VON (P2C) before the tails turn on (STBC); small phase-2 switches and 8 fF far-plate anchors (Design failures, 'Flash thresholds moved by the strobe's kickback'). Met: worst 0.38 LSB at tt, 0.68 LSB at ss_cold, 0.38 LSB at ff_hot (flash records of 2026-12-23). Costs: cmp_offset 5.38 mV sigma (4.70), 7.34 mV once the gates reset to VREFN (S3; CI runs of 51cd4df and feb6931), residue settling 319 / 369 ns at tt / ss_cold (266 / 298). Mismatch run of the whole flash (``make flash-mc``, doc/records/flash_mc_tt.csv, 6 seeds at tt, about 70 core-minutes): threshold sigma 0.38 to 1.23 LSB, worst 2.0 LSB (q7); seed 2 stopped with 'timestep too small' at a strobe.
   * - R2
     - The comparators' input networks load the OTA well beyond the 120 fF first planned, so the
       residue settles late or low power runs over its power.
     - serious
     - PMOS single pair with 3x coupling caps; OTA sized for about 150 fF a side.
     - The residue, ota_loop and converter benches load the OTA with the nine real comparators.
       Met at every corner, both modes (residue, CI run of 51cd4df, extracted array, strobe gate, gates reset to VREFN): gain 7.84 to 7.89, settling 280 to 369 ns fast and 756 to 1229 ns low power.
   * - R3
     - Acquisition leaves with a stale slope, so a -1 dBFS band-edge sine never locks.
     - serious
     - On the first in-range conversion both history registers take y; the step halves from 256 to
       a floor of 64.
     - Icarus bench (``make test``): the three lock stimuli and zero-crossing starts lock within 32
       conversions. Lock row on transistors: met at every corner, 23 to 25 conversions. A sweep of the sine's phase in the Icarus bench finds 20 of 360 phases that need 33 to 37 conversions with the 20-conversion hold-off: listed as a finding, not a row.
   * - R4
     - The error budget did not close, and the ideal sampler used another scale than the DAC.
     - serious
     - Flash spans ±3VR/4 at the output (12-LSB step, y = p + 12c − 42); one code scale 2VR/1023
       for DAC, ideal sample and model.
     - tests/test_meas.py: a code's centre gives zero error, a factor of 2 and a 1024 scale are
       caught. The converter bench prints its budget terms beside err_max_lsb.
   * - R5
     - Parasitic coupling of the bridge's LSB node to the summing node breaks the binary weights
       once the array is drawn.
     - serious
     - Layout budgets ΔCb ≤ Cu/30 and Cp ≤ Cu; LSB sub-array and bridge out of the interleave.
     - Drawn (layout/ip_dac.py, gdstk): LSB sub-array and bridge in their own blocks below the
       MSB block, each in a ring of grounded dummies; no S wire over an LSB plate. signoff run
       signoff/ip_dac.toml (2026-12-23): DRC clean, LVS matched, array_gain 7.967 to 7.972 at the
       three corners, L-to-S coupling beyond the bridge 0.118 fF (row array_ls, budget 0.35 fF), L to
       ground 9.62 fF (row array_lgnd, budget 10.5 fF). The converter's benches simulate the
       extraction (signoff/initpredict.toml, cell ip_dac).
   * - R6
     - CI does not fit its time on a small machine.
     - serious
     - Faults aim at short benches; benches share no results; converter runs made cheaper (L8).
     - Per-bench core-minutes recorded from the whole CI run (``make ci-cost``,
       doc/records/ci_cost.csv). Open, listed in signoff/pending: the CI run of 32d8704 took 424 core-minutes in its spec part alone (converter 234, lock 105, model 73) and 91 minutes in all on 8 cores (budget 200 and 30 minutes).
   * - S1
     - For slow tones the quantization error is tonal: 46 dB where 48 dB is required.
     - serious
     - A pseudo-random d from −6 to 5 is added to the prediction in tracking, and the same p drives
       D and y.
     - Icarus bench: a slow ramp's results fill all 12 classes modulo 12 (with d = 0 only two).
       Python reference in ``make test``: 45.7 dB without dither, 53.2 dB with it at 10 Hz, 53.3 dB
       at 3 kHz (ideal loop). Model bench, four mismatch samples a corner (CI run of 32d8704): sndr_fast 51.8 to 53.9 dB, sndr_lp 52.2 to 54.3 dB.
   * - S2
     - After EN rises the unbiased OTA looks in range, and LOCKED rises on wrong data.
     - serious
     - After reset and after EN rises the logic holds acquisition at its start, DVALID and LOCKED
       low, for 20 conversions: at mid-scale the outputs settle (common mode within 10 mV, residue
       within 1/4 LSB) in 9 to 12 conversions when EN and reset rise together (startup bench,
       ``make startup-record``, doc/records/startup.txt); the CMFB's C1 starts with the bias off
       (Design failures, 'The CMFB starts from the wrong charge'). 16 was tried and gave one false
       lock at ss_cold (CI run of 6687b3f).
     - Row lock_no_false (lock bench, EN and reset rising together): 0 at every corner and stim with
       the hold-off of 20 (first whole CI runs, and the CI run of 51cd4df with the lock_cm runs); with 16, 1 at ss_cold stim 1 (CI run of 6687b3f).
   * - S3
     - With INN tied to VCM the summing nodes follow the input common mode and starve the input pair
       at ss_cold.
     - serious
     - The input common mode is specified as VCM ± 0.1 V, differential drive only (README, pins).
       At VCM + 0.1 V the OTA's output common mode rose 56 mV and the flash's PMOS pairs, gates reset
       to VCM, could not decide the over-range in time: a false lock at ss_cold, stim 1. The gates
       now reset to VREFN (Design failures, 'False lock at the top of the common-mode range').
     - Rows of the project's own at ss_cold, VCM ± 0.1 V: res_gain_cm, res_settle_cm_fast,
       res_settle_cm_lp (residue) and lock_cm, lock_no_false_cm (lock, stim −1, 0 and 1; at stim 1
       with the gates at VREFN, scratch signoff sim: 25 conversions, no false lock). First runs
       (scratch configuration, 2026-12-23): gain 7.934 to 7.954, settling 288 to 308 ns fast and
       906 to 1003 ns low power, before the strobe gate and the extracted array. CI figures in the
       README.
   * - L1
     - d_cosim aliases bit 32 and up of a wider vector; the node lists were LSB first; one name
       served a digital and an analog node.
     - blocking
     - Outputs in two ports (4 + 32 bits) listed MSB first in the order of the generated outputs.h,
       one output list; digital nodes carry a d\_ prefix.
     - tests/cosim/smoke.cir drives and reads every bit (``make test``): passes.
   * - L2
     - In reset every phase was low, so the summing and switched-capacitor nodes floated and the
       operating point failed.
     - blocking
     - The core holds itself in phase 1 from its own RSTN: each phase buffer's first stage is a
       NAND with RSTN, P1 and P1E enter active low. The bridges' undefined level is 0, and the
       logic's reset is phase 1 too.
     - Every converter, lock and residue run starts in reset and finds its operating point.
   * - L3
     - The switched-capacitor CMFB had no defined start; the residue deck read a gain of 3.9.
     - serious
     - While RSTN is low the CMFB holds CMC at VBN and both outputs at VCM, so C1 starts with its
       operating charge.
     - Residue deck from reset: Met at every corner, both modes (residue, CI run of 51cd4df, extracted array, strobe gate, gates reset to VREFN): gain 7.84 to 7.89, settling 280 to 369 ns fast and 756 to 1229 ns low power.
   * - L4
     - The residue deck's settling measure wrote a file and read the wrong vector.
     - serious
     - Settling is computed in meas/settle.py from the deck's waveform.
     - tests/test_settle.py: known exponential steps, wrong direction, missing and garbled files.
   * - L5
     - bias_startup named a parameter that its row doesn't sweep.
     - serious
     - The deck stands alone and runs both modes itself.
     - bias_startup runs at every corner (CI run): 0.11 to 0.44 us (limit 20).
   * - L6
     - No Makefile; CI neither built the logic nor ran every test.
     - serious
     - Makefile with logic-so, test and one target a bench; .ci/run calls ``make test``.
     - .ci/run on a clean clone.
   * - L7
     - Sizing comments disagreed with the devices.
     - minor
     - Comments in ip_ota and ip_bias re-derived from the tables and the operating point.
     - Read against the netlists.
   * - L8
     - A converter run cost 35 core-minutes, and XSPICE's trtol of 1 made it worse.
     - serious
     - Time points counted (scratch runs, 2026-12-22 and 23): about 1,450 a fast conversion. After
       each corner of an analog source ngspice restarts at a tenth of the gap to the next one, so each
       0.5 ns clock edge cost about 16 points (32 edges a conversion) and each of the logic's output
       events 80 to 150. The converter bench now has 4 ns clock edges (about 7 points each), xtrtol 7
       and reltol 1e-3: on four fast conversions at tt 3,120 points and 31 s against 7,381 and 79 s,
       and a whole fast run at tt (cells before the strobe gate) 15.3 core-minutes against 37.6 with
       err_max 7.241 against 7.199 LSB and 18.35 against 18.38 uW. A digital clock cut a conversion to
       about 580 points but stopped within a few us. The cheaper set-up stops more often at the
       logic's events ('timestep too small'). ngspice's resume after a stop starts again at t = 0,
       so the bench's resumes (4753cd5 to 350a93c) were whole reruns. Now a d_cosim delay of 0.5 ns
       (scratch decks that stopped at 7.35 and 20.2 us ran through) and a stopped run runs again
       from the start on another time grid, then with reltol 1e-4, then tight (Design failures,
       'Timestep too small').
       Counted on 30 fast conversions: about 2,100 Newton iterations a conversion, 3.5 ms of one
       core each (83% of it in the devices' load), so a 128-conversion run is about 16 core-minutes.
     - Open, listed in signoff/pending: CI run of 32d8704, spec part 71 minutes and 424
       core-minutes; converter runs 234 core-minutes over six, five of them after one or two stops,
       none with the tight set-up; lock runs 105 over fifteen (doc/records/ci_cost.csv).
   * - L9
     - Rows that pass stood in the pending list.
     - minor
     - Removed: bias_settle, bias_startup, ota_pm and cmfb_pm pass at every corner.
     - signoff/pending holds only rows that miss or are not built.
   * - L10
     - The comparators' NOR SR latches sat metastable at the operating point (Q near 0.61 V, 96 uA
       from VDDA in reset at tt) and could stay so after a decision on the threshold.
     - serious
     - An NMOS in ip_cmp clears Q while P1E is high (ticks 0.5 to 6.5 and reset), after the logic's
       read at tick 16.
     - Scratch decks (2026-12-23): the flash deck's operating point at tt has every Q low and 13.5 uA
       from VDDA in reset; one comparator clears Q within 0.6 ns at ss_cold. Flash records read Q
       before the clear. The ss_cold fast converter run is not repeated yet.
   * - M1
     - The model's flash thresholds, taken from one long amplification with 109 strobes on a swept
       residue, came out of order: the comparators' floating gates keep each strobe's kickback until
       the next phase 1.
     - serious
     - The model bench takes one decision a conversion, as the converter does: interleaved searches
       of 3, 1.5 and 0.75 LSB over the nine comparators (28 conversions) on the whole core
       (Design failures, 'Flash thresholds from one long amplification read out of order').
     - Model bench (benches/model_bench.py, benches/blocks.py); thresholds within a bracket of the
       flash records at tt (scratch runs, 2026-12-23).
   * - M2
     - The sampled noise was read as sqrt(onoise_total), 17.6 LSB rms in place of 0.22.
     - serious
     - ngspice's onoise_total is already the rms voltage; the bench prints it as is.
     - Spectrum of the same .noise run integrated by hand: 0.19 mV. Model bench, tt: 0.22 LSB.
   * - M3
     - The amplifier's gain read at the strobe already holds its incomplete settling, which the model
       applies again.
     - minor
     - The bench divides the gain at the strobe by the settling factor before it writes the model's
       parameters, so the model's gain at the strobe is the measured one.
     - benches/blocks.py, parameters().
   * - M4
     - A comparator on a far tap pair or with crossed inputs lies outside the first search, and the
       model bench would stop with no figure.
     - serious
     - Such a comparator gets a second search over the whole range in both senses; the model holds
       each comparator's sense (key inverted).
     - Planted fault (the middle comparator's inputs crossed), caught by sndr_fast; tests/test_model.py
       (a crossed middle comparator costs more than 13 dB).
   * - M5
     - With the dither the residue stays within about ±12 LSB in tracking, so the model's SNDR hardly
       sees threshold shifts, the amplifier's gain error or the outer comparators: comparator 3 on
       comparator 5's tap pair left 49.4 to 50.3 dB at tt (model bench, scratch copy, 2 samples).
     - note
     - None needed. The SNDR rests on the DAC's linearity and the decisions around zero, which the
       drawn array and the middle comparators carry.
     - The planted circuit fault acts on the middle comparator.
   * - M6
     - The model stopped with no figure when its loop lost lock inside a record, so the planted
       crossed-comparator fault gave no value in 6 of its 12 runs (CI run of aa45831) and was not
       caught.
     - serious
     - The SNDR is of DOUT as captured, which holds its last value while DVALID is low, and
       invalid_conversions gives their count. The project's row model_lock (at most 0) reads that
       count on the sndr rows' runs, so a converter that drops out of lock now and then fails even
       where its SNDR would pass.
     - tests/test_model.py (a loop that drops out of lock gives a low figure); the fault at tt,
       ss_cold and ff_hot gave 12 values, 31.3 to 39.4 dB, and was caught (CI run of 32d8704); row
       model_lock.
   * - F1
     - Hold slack at the flow's fast corner is 0.097 ns, what its 0.1 ns hold margin leaves.
     - minor
     - None: met with the 5% derate; the worst hold paths are flop to flop in the LFSR.
     - Bench flow (rows flow_hold_fast, flow_hold_slow).
   * - O1
     - An input beyond full scale left DOUT at the last in-range result, with DVALID low.
     - serious
     - With the prediction at a rail and the residue still beyond it, DOUT reads that rail, OVR and
       DVALID are high and LOCKED is low. Inputs up to 48 LSB past a rail are inside the flash's
       range: DOUT reads the rail and LOCKED stays high.
     - Bench rtl (overrange steps, 0 mismatches); smoke deck (OVR at both rails); recovery after the
       input returns, worst 17 conversions (``make overrange-record``, doc/records/overrange_recovery.csv).
   * - N1
     - The residue's settling was read against the output at the strobe, still 0.3% short of where
       it goes: 369 ns at ss_cold read as 400 against the settled output.
     - serious
     - Measured conversions with phase 2 eight ticks longer, read against the settled output (tail
       fit and drift checks). OTA main branches twice as wide at the same density (tail 10 uA).
     - tests/test_settle.py (an exponential 0.77% short at the strobe); rows res_settle_*: 158 to 226
       ns fast, 417 to 694 ns low power; 216 to 237 and 653 to 740 ns at the common-mode ends,
       ss_cold (CI rehearsal of ab6b64b).
   * - N2
     - The comparator's offset sigma, 7.34 mV from 30 samples, could not show 8 mV.
     - serious
     - Per-group breakdown named the latch NMOS pair: 2u/1u, latch PMOS 3u/0.3u.
     - Row cmp_offset: 4.65 mV at tt (CI rehearsal of ab6b64b); ``make cmp-offset-record``, 200 samples at tt:
       sigma 4.42 mV, 95% upper bound 4.82 mV (b669f29). Costs: the flash search read its thresholds
       25 mV high under trap (searches on gear first; Design failures, 'Flash thresholds off under
       trap'); one converter stop at ss_cold, low power (signoff/pending, converter_stop).
   * - N6
     - The offset search read a dead comparator as -31.97 mV, sigma 0, and passed.
     - serious
     - A search that ends within its last step of either end gives no offset and fails the run.
     - tests/test_comparator_bench.py (stuck outputs and trip points outside the range fail);
       planted fault cmp_gate_reset_phase caught: 15 of 30 runs give no offset (CI rehearsal of ab6b64b).
   * - N7
     - The noise deck held RSTN low and left out the amplification phase.
     - minor
     - RSTN high, CMC held as in ota_loop, amplification noise over the residue gain added.
     - The model's sampled noise, 0.30 to 0.39 LSB rms over corners and modes (converter runs, CI rehearsal of ab6b64b).
   * - N8
     - At ff_hot the NMOS cascodes left saturation at +-300 mV out (VCN diode at 0.574 V).
     - serious
     - VCN diode 0.6u/12u in moderate inversion; its current at one half in low power.
     - ota_loop prints cascode and sink VDS less VDSsat at +-380 mV: at least 37 and 35 mV at every
       corner, both modes (signoff sim ota_loop, 72ac3dc).
   * - N9
     - Block benches loaded the OTA with 80 fF for eight comparators and drove phases from ideal
       sources.
     - minor
     - comparator.sp loads with the eight other comparators' switched inputs; residue.sp drives
       phases and D lines through 1 kOhm with 0.3 ns edges.
     - Bench comparator prints cin_ff (11.2 fF a side at tt, b669f29); rows res_*, cmp_offset.
   * - N11
     - Most converter and lock runs stopped with 'timestep too small' and ran again from t = 0, so
       CI took about 90 minutes and 420 to 560 core-minutes.
     - serious (CI)
     - The stops are a NaN. A step across the comparators' regeneration (trtol 7 through xtrtol, or
       a PULSE ramp end that ngspice lost when a step landed an ulp before the edge) lets Newton
       run off, PSP returns NaN, and every retry starts from it. trtol stays at 1, and every phase
       and clock edge's end is a breakpoint of a source of its own. A clock inside the digital
       domain was tried and not kept (Design failures, 'Timestep too small was a NaN', 'Timestep
       too small at a PULSE edge', 'The logic's clock in the digital domain').
     - CI rehearsal of ab6b64b: lock runs reruns 0 in all 15; one converter run (ss_cold, low
       power) stopped once at 288.885 us, in a comparator's NOR latch during a slow decision, and
       ran through on its second set-up (signoff/pending, converter_stop); track 6.19 to 6.51 LSB.
       The spec part took 61 minutes and 462 core-minutes: the cost stays open after three
       recorded attempts (signoff/pending, ci_cost). make tolerance: the step control's figures
       equal or within 0.05% of the tight set-up's (doc/records/converter_tolerance.csv).
   * - N12
     - The scales and timing (VR, the tick count, the code scale) were defined in four modules,
       and the converter and block benches each had their own deck runner and stop check.
     - minor
     - model/scale.py holds the scales and timing. benches/benchrun.py holds the corner's
       environment, deck runs, stop detection and printed figures for the converter, lock,
       start-up and model benches. Each deck keeps its own rerun set-ups.
     - tests/test_benchrun.py (stops, cost and figures read from known logs, a stopping run
       raises). The documents' part (the RTL's header, ip_cmp's budget comment, the flash
       mismatch figures here, OVR on the datasheet's block diagram, row length) is still open
       (signoff/pending, review_n12_documents).
