# Design failures

Each failure: symptom, cause, fix, and a table of what was tried. Figures name their run; a "scratch
deck" is a copy of the bench's deck run in plain ngspice and not kept. "CI ab6b64b" is the CI
rehearsal of ab6b64b (README, Results).

## Comparator offset bench too slow

Symptom: about 1.5 core-minutes a sample for 30 samples; the first pass lost at `reset`.

Cause: a linear search, VOP − VON stepped in 2 mV and 0.25 mV staircases over 45 us a sample.

Fix: successive approximation, one conversion a step, 11 conversions a sample.

| attempt | result |
|---|---|
| staircases of 2 and 0.25 mV | about 1.5 core-minutes a sample |
| successive approximation (kept; `signoff sim ... comparator --corner tt`) | sigma 4.68 mV over 30 samples (limit 8), about 2.7 core-seconds a sample |

## Co-simulated outputs above bit 31 copied bits 0 to 3

Symptom: with one 36-bit output vector, LOCKED and DVALID came out as copies of STB and P2.

Cause: ngspice's Verilator shim tests output bits with an int shift, so bit 32 and up alias bit 0
and up.

Fix: two output ports of 4 and 32 bits, and all 36 nodes in one output list, MSB first, in the order
of the generated outputs.h.

| attempt | result |
|---|---|
| one port of 36 bits | bits 32 to 35 copy bits 0 to 3 |
| a third bracket in the d_cosim line | read as inout ports: "mismatched XSPICE/co-simulator output counts: 4/36" |
| ports of 4 and 32 bits, one list (kept) | the smoke deck drives and reads every bit |

## Operating point of the core in reset

Symptom: the operating point failed with every phase low in reset.

Cause: the summing nodes, the CMFB capacitors and the comparators' gates had no DC path. d_cosim's
outputs are unknown at the operating point, and a bridge's default undefined level is half the
supply.

Fix: the core holds itself in phase 1 while RSTN is low (a NAND with RSTN in each phase buffer, P1
and P1E taken active low); the bridges' undefined level is 0; the logic's reset is phase 1 too.

| attempt | result |
|---|---|
| every phase low in reset | no operating point |
| phase 1 from RSTN, undefined level 0 (kept) | every converter, lock and residue run finds its operating point |

## CMFB started from an arbitrary charge

Symptom: the residue deck started with the outputs at 1.16 V and read a gain of 3.9.

Cause: CMC has no DC path in either phase.

Fix: while RSTN is low the CMFB holds CMC at the NMOS bias diode's gate (VBN) and both outputs at
VCM, so C1 starts with its operating charge.

| attempt | result |
|---|---|
| no reset path | outputs at 1.16 V, gain 3.9 |
| CMC at VBN, outputs at VCM in reset (kept) | res_gain 7.84 to 7.89 at every corner (CI ab6b64b) |

## P1E fell for half a tick after reset

Symptom: after reset P1 stayed high into conversion 0 but P1E dropped for half a tick, one sample
too many for a count of P1E falls.

Cause: P1E's flop did not hold it at the end of the reset interval.

Fix: `p1e <= (t <= 5) || (eoc && p1)`.

| attempt | result |
|---|---|
| P1E from `eoc && p1` | low for half a tick after reset |
| held while t ≤ 5 (kept) | Icarus bench: P1 and P1E high until their normal falls |

## The comparators' latches sat at their metastable point

Symptom: a short converter deck stopped at 15.9 ns; 96 uA from VDDA in reset.

Cause: at the operating point the nine NOR SR latches sit at their metastable point (Q 0.609 V)
until the first strobe. A slow decision on the threshold leaves a latch there too, which fits the
stop at ss_cold.

Fix: an NMOS (XQR in ip_cmp, minimum) clears Q while P1E is high. P1E rises at tick 16.5, half a
tick after the logic reads Q on the edge that ends tick 15 (the converter bench reads at tick
15.75); P1 rises on that edge, P2 and STB fall before it.

| attempt | result |
|---|---|
| as drawn | stop at 15.9 ns; Q 0.609 V, 96 uA in reset |
| Q started low (`.ic`) | ran through |
| clear NMOS on P1E (kept) | every Q low at the operating point, 13.5 uA in reset (flash deck, tt; its records read Q before the clear); converter at every corner (CI ab6b64b) |
| clear NMOS at a fifth of the width | still cleared Q at ss_cold |

## Timestep too small

Symptom: converter and lock runs stopped with the step at an eighth of ngspice's least step (about
1e-20 s), 'cause unrecorded', at or a few ns after one of the logic's output events: the strobe
(most), P1E's rise (Q cleared) or its fall. A deck stops at the same time on every run (ss_cold fast
at 7.34846 us, tt fast at 20.2235 us, in CI and on scratch copies). Under the first whole runs'
set-up (reltol 1e-4, trtol 1, 0.5 ns clock edges, largest step a twelfth of a tick) one of the
fifteen converter and lock runs stopped; every cheaper set-up stopped more often.

Cause: a NaN in ngspice's solution (section 'Timestep too small was a NaN'). d_cosim cannot take a
step back: it replays the logic's inputs once a step is accepted. ngspice's `resume` after a stop
starts again at t = 0 with a new operating point, so the bench's resumes of 4753cd5 to 350a93c were
whole reruns.

Fix (benches/converter.py): the largest step a twelfth of a tick, a d_cosim delay of 0.5 ns, one
input threshold at half the logic's supply. A run that stops runs again from the start on another
time grid (a largest step of an eleventh of a tick), then with reltol 1e-4, then tight, and prints
reruns (0 to 3).

| attempt (scratch decks that stop at the same event every time, unless a CI run is named) | result |
|---|---|
| trtol 7 | 40% fewer Newton iterations on six conversions; long runs stopped at 5.2, 6.2, 17.2, 18.2 us fast, 2.9 us low power |
| tt low power, stop at the first P1E fall (2.94 us): reltol 1e-4, no xtrtol, trap, rshunt, gmin 1e-15, 1 ns bridge edges, delay moved 0.12 ns | stop stayed (it moves with the event); gone with the largest step a twelfth of a tick |
| ff_hot fast, strobe at 16.23 us, delay a tenth of a tick: 0.5 ns clock edges; Q read 0.3 tick late | stop stayed; gone with a 1 ns delay and with the tight set-up |
| `resume` after the stop (CI run of 6687b3f) | started again at t = 0; the stop at 144.897 us came back three times |
| the project's own Verilator shim, which keeps its VerilatedContext | same stop at 7.34846 us, same 34,430 iterations (shim kept for its own sake) |
| d_cosim delay 0.5 ns (kept) | both decks ran through, and 30-conversion fast runs at ss_cold and ff_hot; DOUT at tt the same as with 1 ns |
| largest step an eighth of a tick | stopped at tt (27.2 us) |
| one input threshold at half the supply, for CMOS levels 0.3 / 0.7 (kept) | ss_cold stop (nine Q crossing 0.3 at P1E's clear) gone; tt stop at a strobe (20.2235 us) stayed |
| at 8.2235 us, ss_cold fast: 1 ns delays on the logic's inputs; 100 kOhm and 10 fF on each Q; delay 0.25 ns | each ran past it; the first two stopped at other strobes (3.2, 6.2, 9.2 us) |
| CI run of 51cd4df (76 minutes) | 13 of 21 converter and lock runs stopped: 4 ran on the second grid, 9 with reltol 1e-4 |
| CI run of 32d8704: rshunt 1e12; trap; trap and rshunt on its tt fast deck (stop at 58.2233 us) | 9 stops in 5 of 6 converter runs, each within 1 ns of a falling CLK ramp's end; 58.2233, 45.2234, 31.2234 us: no help |

## Timestep too small was a NaN

Symptom: the converter and lock decks stopped with the step at an eighth of delmin (6.5e-21 s),
'cause unrecorded', 2 to 3 ns after the logic's outputs moved (section 'Timestep too small'). The
ss_cold fast converter deck stopped at 8.2235 us every time.

Cause: at 8.2235044 us the nine StrongARMs regenerate together (STBB falling at 3.3 V/ns; no bridge
input on its threshold, no logic output due). With trtol 7 (xtrtol) the truncation-error control
offered a 0.45 ns step across the regeneration, where the latches' negative conductance outweighs
C/h and the Newton matrix passes through singular. PSP has no limiting ($limit), so the iterates ran
off (the ladder's r3_cmc warned of V(i,c) above vmax = 9.9e9 V), and PSP gives NaN there (one NMOS:
Vds = 1e5 V, -1.1e11 A; 1e8 V, NaN). ngspice does not restore the solution when it rejects a step,
and OSDI models read it on a step's first iteration, so the NaN came back on every try down to
delmin. NIconvTest fails a NaN without naming a node.

Fix: trtol 1, no xtrtol. The step across a regeneration stays short and Newton converges: at ss_cold
2,800 to 3,000 iterations a microsecond against 4,100 to 4,400 (trtol 7's large steps often failed
Newton) on twice the time points, 1.0 to 1.4 times the core-seconds of a trtol 7 run that does not
stop. The rerun ladder stays: a NaN, once in, stops any run.

| ss_cold fast deck, scratch runs | result |
|---|---|
| as in CI, 10 conversions | stop at 8.2235 us; 33,812 iterations, 4,817 points, 65 s |
| XSPICE input limiting off; cshunt 1e-18; itl4 1000 | same stop (1,001 iterations on each of the 12 tries with itl4 1000) |
| `set ngdebug` | 'non-convergence, node vddb is nan', ten times |
| trtol 3, lock deck, stim 1, 40 conversions | ran through, lock in 25; 97,857 iterations |
| trtol 1 (kept), 10 conversions | ran through; 31,672 iterations, 9,697 points, 127 s |
| trtol 1, whole fast converter run | reruns 0, err_max 6.2704 LSB (CI 6.11 to 6.27); 24 core-minutes |
| trtol 1, tt fast deck past the stop at 58.2233 us, 60 conversions | ran through; 20 core-minutes |

## A converter run cost 35 core-minutes

Symptom: a converter run cost about 35 core-minutes, about 1,450 time points a fast conversion (time
points counted on scratch runs).

Cause: after each corner of an analog source ngspice restarts at a tenth of the gap to the next, so
each 0.5 ns clock edge cost about 16 points (32 edges a conversion) and each of the logic's output
events 80 to 150. Beneath that, about 2,100 Newton iterations a conversion at 3.5 ms of one core
each, 83% of it in the devices' load (counted on 30 fast conversions): about 16 core-minutes for 128
conversions.

Fix: 4 ns clock edges (about 7 points each) and reltol 1e-3, each edge's end a breakpoint of its
own; a run that stops runs again (section 'Timestep too small'). Open: signoff/pending, ci_cost.

| attempt | result |
|---|---|
| 0.5 ns edges, reltol 1e-4, four fast conversions, tt | 7,381 points, 79 s |
| 4 ns edges, xtrtol 7, reltol 1e-3, the same | 3,120 points, 31 s |
| the same, whole fast run at tt (cells before the strobe gate) | 15.3 against 37.6 core-minutes; err_max 7.241 against 7.199 LSB; 18.35 against 18.38 uW |
| a digital clock | about 580 points a conversion; stopped within a few us (section 'The logic's clock in the digital domain') |
| CI run of 32d8704 | spec part 71 minutes, 424 core-minutes (converter 234 over six, lock 105, model 73); 91 minutes in all |
| CI ab6b64b (trtol 1) | spec part 61 minutes, 462 core-minutes (converter 202 over six, 34 each) |

## The CMFB starts from the wrong charge when EN and reset rise together

Symptom: with EN and reset rising together at mid-scale, the OTA outputs' common mode starts 0.27 to
0.55 V above its held value and settles by about 0.66 a conversion (C1 against C1 + C2) to within 10
mV in 9 to 12 conversions (`make startup-record` on 667ca49); 12 to 16 after the comparators'
gate reset moved to VREFN (`make startup-record` on 56f3666).

Cause: in reset the CMFB holds CMC at VBN, which is 0 while EN is low, so C1 starts with the bias
off. With EN already high (residue deck, converter run) it starts within a few mV.

Fix: a hold-off of 20 conversions. Open: a CMFB whose reset holds until the bias is up would let the
hold-off shrink.

| hold-off | result |
|---|---|
| 16 (CI run of 6687b3f) | lock bench at ss_cold locked on wrong data, stim 1 and stim 0 at VCM + 0.1 V: one conversion each with LOCKED high and the error above 12 LSB |
| 20 (kept) | lock_no_false 0 at every corner (CI ab6b64b) |

## Flash thresholds moved by the strobe's kickback

Symptom: with all nine comparators strobed together on the real OTA output (`make flash`, records of
2026-12-22), the outer thresholds lay up to 5.2 LSB from nominal at tt, 7.9 LSB at ss_cold and 3.4
LSB at ff_hot, against 1.3 LSB in the error budget.

Cause: with q0 at its threshold the eight comparators that decide at once kick VOP − VON by 54 mV
within 1.25 ns through their input caps, and the marginal one decides on the kicked output.

Fix: a strobe gate in adc_core (12 MOS, shared) opens the comparators' phase-2 far-plate switches
when STB rises (P2C) and strobes the tails only once P2C is low (STBC), so each kick stays on its
own comparator's caps; phase-2 switches 0.15u/0.13u, P2C falling over about 0.7 ns; 8 fF anchors
from each far plate to VSSA.

| attempt | result |
|---|---|
| strobe gate, 0.5u/0.5u phase-2 switches | injection grew with the level: FP − FN moved by 42% of VOP − VON (76 mV at −180 mV, tt); thresholds shrank, q2 by 7.3 LSB, q0, q1, q7, q8 beyond the search |
| 0.15u/0.13u switches, slow P2C | 1.4% at tt; at ss_cold no threshold: the tail lifted the floating gates through Cgs, Vsg about 0.42 V, 150 mV from a threshold decided in about 20 ns |
| 8 fF anchors (kept) | 0.2%; 75 mV from a threshold in about 12 ns at ss_cold; worst 0.38 / 0.53 / 0.38 LSB at tt / ss_cold / ff_hot (`make flash`, records of 2026-12-23) |
| 20 fF anchors | worked; residue settling at tt 268 to 387 ns |

Costs against the same cells before the gate: residue settling 319 against 266 ns at tt and 369
against 298 ns at ss_cold (fast), gain 7.86 against 7.93; cmp_offset 5.38 mV (4.70), 7.34 mV once
the gates reset to VREFN (CI runs of 51cd4df and feb6931); flash deck 612 core-seconds at tt (548).
With mismatch (`make flash-mc`, 6 seeds at tt, 3,865 core-seconds, record of 2026-12-23): sigma 0.78
to 1.71 LSB, worst −3.08 LSB (q7, seed 3); seed 4 stopped with 'timestep too small' at a strobe
(32.906 us, node vrefp).

## False lock at the top of the common-mode range

Symptom: lock bench at ss_cold, stim 1, input common mode VCM + 0.1 V (scratch `signoff sim` of the
lock_cm case): LOCKED rose on wrong data for two conversions (DOUT 1002 and 1008 against 1022).

Cause: at the last acquisition step the residue was 62 LSB, over the overrange threshold (48), but
the overrange comparator had not decided by the strobe's end. The OTA's output common mode sat 56 mV
above VCM and the floating gates near 0.65 V, so the PMOS pair had little Vsg at 1.08 V: 71 mV left
its latch at 0.54 V after 31 ns, and the flash read 'in range, c = 7'.

Fix: the comparators' gates reset to VREFN (0.4 V) in place of VCM (ip_cmp's VGR); the lock_cm rows
run all three stimuli at both ends of the range.

| attempt | result |
|---|---|
| gates to VCM, input at VCM | locked cleanly (the lock_cm rows ran stim 0 only) |
| gates to VCM, VCM + 0.1 V | false lock, two conversions |
| gates to VREFN (kept), VCM + 0.1 V | decided in 6 ns; locked at conversion 25, DOUT 1017 |
| res_*_cm at VCM ± 0.1 V, before the strobe gate and the extracted array (scratch configuration) | gain 7.934 to 7.954; settling 288 to 308 ns fast, 906 to 1003 ns low power |

## Flash thresholds from one long amplification read out of order

Symptom: a deck that held one amplification for 109 strobes and swept the residue by 1 LSB a strobe
(D = 1023) read comparators 4, 6 and 8 as 1 and, one strobe later at a higher residue, 0 (tt, reltol
1e-3, scratch run).

Cause: the comparators' gates float through phase 2 and are reset only in phase 1, so each strobe's
kickback charge stays on them and moves the next decision.

Fix: one decision a conversion, as the converter does: interleaved searches of 3, 1.5 and 0.75 LSB
(28 conversions), and a second search over the whole range for a comparator outside the first
(benches/blocks.py).

| attempt | result |
|---|---|
| one amplification, 109 strobes | q4, q6, q8 out of order |
| one decision a conversion (kept) | within a bracket of the flash records at tt (model bench, scratch runs) |

## Sampled noise read as 17.6 LSB

Symptom: the model bench reported 17.6 LSB rms at the sampler.

Cause: the deck printed sqrt(onoise_total); ngspice's onoise_total is already the integrated rms
voltage.

Fix: the bench prints onoise_total.

| attempt | result |
|---|---|
| sqrt(onoise_total) | 17.6 LSB rms |
| the spectrum of the same run integrated by hand | 0.19 mV |
| onoise_total (kept) | 0.22 LSB rms (model bench, tt, low power) |

## Flash searches and the noise deck stopped at ss_cold

Symptom: in the model bench's first runs the flash searches stopped with 'timestep too small'
("trouble with node vrefp") on up to four set-ups in a row at ss_cold, low power, now and then at tt
and ff_hot, at a phase buffer's input edge; on one sample the transient operating point failed.

Cause: numerical, not the circuit: a reproducer ran through when only the order of the deck's lines
changed, and the node that ngspice names is only the first it checks. The lost ramp end of section
'Timestep too small at a PULSE edge' was found later.

Fix: rshunt (1 pS a node); after a stop the search runs again with another integration, tolerance,
probe offset or node order (benches/blocks.py; their order now as in section 'Flash thresholds off
under trap'); the noise deck tries trap, reltol 1e-3 and rshunt after a failure; the searches'
states start at 0, and each search adds its start in the residue.

| attempt | result |
|---|---|
| gear first | stops at ss_cold, low power, on up to four set-ups in a row |
| trap first (same decisions, residues within 15 uV of an ideal reference), rshunt, reruns | four samples at ss_cold, low power, ran on the first set-up (scratch `signoff sim`) |
| noise deck as it was (CI run of feb6931) | operating point failed on one sample (gmin, source stepping, transient) |
| noise deck, trap, reltol 1e-3, rshunt after a failure (kept) | converged on that sample, 0.226 LSB rms |
| searches' states by `.ic` (same CI run, fast, ss_cold) | the transient fallback scaled them with the supplies: probes at 0.62 of nominal, seven comparators out of the first search, timed out |
| states from 0 (kept) | four fast samples at ss_cold ran: 52.74 to 53.10 dB (scratch `signoff sim`) |

## Timestep too small at a PULSE edge

Symptom: the residue deck with phase 2 lengthened to 23 ticks (low power, ss_cold, VICM 0.5 V)
stopped at 31.625 us, the first instant of a STB edge, 'trouble with node vrefn'; the flash-search
deck on gear at ss_cold, low power, stopped at 57.75 us, a P1ND edge, 'trouble with node q0'. Both
stop on every run.

Cause (scratch runs, ngspice 45):
- ngspice reached the STB corner as a breakpoint summed from the previous corner, one ulp below
  3.1625e-05. The PULSE source's floor then put it at the end of the previous period, 3.4e-21 s
  before its next corner; that breakpoint was dropped as the current time, and the next step, a
  tenth of the largest (1.25 ns, backward Euler), held the whole STB edge and the decision.
- Newton diverged on that step and PSP returned NaN: the first invalid operation (floating-point
  traps on) is a square root of -7.8e-10 in psp103.osdi, xcore.xc3.xl1d, on the first try.
- An OSDI device starts each try from the last Newton iterate, not from the last accepted point, so
  after a NaN every try failed, 13 tries of 101 iterations, down to the least step. The node named
  is only the first one checked.

Fix: each phase source has a second PULSE source on a node of its own, shifted by the edge time, so
that every ramp end is a breakpoint (benches/residue.sp). The NaN inside PSP and the restart from
the failed iterate are the simulator's and the kit's.

| attempt (lengthened residue deck, ss_cold, low power) | result: gain, settle_ns, vocm_mv |
|---|---|
| as built, largest step tick/20; STB edge 0.31 ns | stop at 31.625 us |
| largest step tick/21; KLU; STB edge 3 ns | ran through |
| phase edges tick/100 (2.5 ns) | ran: 7.89570, 1182.7 ns, but vocm -3.66 mV (moved) |
| ramp ends as breakpoints of their own (kept) | ran: 7.89573, 1183.2 ns, vocm -5.53 mV |
| the same, residue deck as in CI, low power / fast | 7.89092, 1228.84 ns / 7.86390, 368.86 ns (as built: 7.89091, 1229.21 / 7.86389, 368.93) |
| flash-search deck, gear 1e-3, ramp-end sources | ran: thresholds -302.19 to 302.84 mV; gear 1e-4 within 0.01 mV |
| flash-search deck, trap 1e-3, as built | six comparators two search steps (9.3 mV) off gear's |

## Flash search decks stopped with no jump in their sources

Symptom: the model bench's flash searches stopped with 'timestep too small' in 5 of 8 runs at tt and
2 of 8 at ss_cold (scratch `signoff sim` of 7e9942f).

Cause: not a B-source that jumped with v(q). Every stop lies 0 to 2.5 ns after P1E or STB rises,
where the nine latches clear or the nine StrongARMs fire: the lost ramp end of section 'Timestep too
small at a PULSE edge'.

Fix: the smooth deck (each search state moved through tanh((vdd/2 - v(q))/30 mV) inside a PWL window
on STB and P2), each phase edge's end a breakpoint of its own source, the board references as in the
other benches. A stopped search runs again on the next set-up and prints flash_reruns. Against the
tight set-up on trap, reltol 1e-3: thresholds within 0.01 mV, gain within 2e-5, settling within 1.1
ns, 114 s against 307 s (tt, sample 2).

| deck, set-up | tt fast, sample 1 / 2 / 3 |
|---|---|
| old, trap 1e-3 | stop (conversion 15, tick 0.528) / stop (conversion 20, tick 14.538) / ran |
| smooth, trap 1e-3 | stop at the same point / ran, 114 s / stop (conversion 19, tick 0.530) |
| smooth, gear 1e-3 | ran / - / - |
| old, gear 1e-3, ramp-end sources (ss_cold, low power, the deck of 57.75 us) | ran, 12,388 points |

## The logic's clock in the digital domain

Symptom: with CLK made by a d_source inside the digital domain (no analog clock, no bridge), a
12-conversion fast deck at tt took 36% fewer time points and 18% fewer Newton iterations, but whole
runs stopped on nearly every set-up, the tight one too (scratch runs).

Cause: the stops fall exactly on the logic's output events (a clock edge plus the d_cosim delay), at
a strobe or at P1E's rise. The analog clock's ramps kept the step short around them; without them
the step grows across the regeneration and the NaN of section 'Timestep too small was a NaN'
follows.

Fix: none kept. The analog clock stays (4 ns edges, each ramp end a breakpoint of its own source).

| deck (fast, 128 conversions unless noted) | result |
|---|---|
| analog clock, trtol 7, tt, 12 conversions | 27,073 iterations, 8,228 points, 196 s |
| d_source clock, trtol 7, tt, 12 conversions | first set-up stopped at 1.21925 us; the second: 22,284 iterations, 5,290 points, 165 s |
| d_source clock, d_cosim delay 1 ns / 6 ns, tt, to 13 us | stop at 6.21975 / 7.34975 us |
| d_source clock, trtol 1, tt | all four set-ups stopped (1.21925, 18.2205, 4.21925, 13.2192 us) |
| d_source clock, trtol 1, guard sources 0 to 3 ns after STB and P1E rise, tt | stop at 9.22014 us, 0.76 ns after a strobe |
| analog clock, trtol 1, ss_cold | ran through: reruns 0, err_max 6.2704 LSB, 24.9 minutes |
| analog clock, trtol 1, tt, 12 conversions (`signoff sim`, 7c9e9f0) | 40,411 iterations, 12,935 points, 240 s |
| smooth clock, no breakpoints (a tanh of a sine), trtol 1, tt, 12 conversions (`signoff sim`, 7c9e9f0) | 32,089 iterations, 8,777 points, 189 s: 21% fewer iterations; not kept, the clock edge lands up to one step (5.2 ns) late |

## Flash thresholds off under trap

Symptom: row model_agree read 3.87 dB at ff_hot in low power (limit 1.5; CI rehearsal of cc14e6f):
the model's thresholds, from the flash search, were 25 mV high for q0 to q7, while the converter's
own decisions put them where they belong (q4 between -1.1 and 3.3 mV, q5 between 68.5 and 74.2 mV).

Cause: trap integration of the search deck with the enlarged comparator latch. The same deck read
the nominal thresholds with gear, and with trap on the latch as signed off; a tenfold smaller step
under trap did not help.

Fix: the searches run gear 1e-3 first, then the four earlier set-ups (trap 1e-3; gear 1e-3 at 0.33
LSB; trap 1e-4 at 0.33; gear 1e-4 at 0.67), then gear 1e-3 at 0.67 LSB. A run that gear 1e-3 serves
keeps its thresholds.

| search deck of that CI run, ff_hot, low power | q0 | q4 | q8 (brackets, mV) | analysis |
|---|---|---|---|---|
| trap 1e-3 (CI set-up 1) | -280..-271 | 17..26 | 295..304 | 121 s |
| trap 1e-3, largest step a tenth | -280..-271 | 17..26 | 295..304 | 310 s |
| trap 1e-3, latch as signed off | -299..-290 | -2..7 | 295..304 | 117 s |
| gear 1e-4 | -299..-290 | -2..7 | 295..304 | 240 s |
| gear 1e-3 (kept) | -299..-290 | -2..7 | 295..304 | 152 s |

| rehearsal | model runs |
|---|---|
| cc14e6f, trap first | fault adc_core_cmp4_inputs_crossed not caught: ss_cold, fast, sample 3 stopped on all four set-ups; gear 1e-3 at 0.67 LSB ran |
| ab6b64b, gear only (offsets 0, 0.33, 0.67 LSB, then gear 1e-4) | ff_hot low power 0.04 dB; tt, sample 3 stopped on every set-up in both modes (had run on trap) |

## A converter stop in the enlarged comparator's latch

Symptom: the converter run at ss_cold in low power stopped once with 'timestep too small' at 288.885
us (step 2.6e-20 s, cause unrecorded) in the CI rehearsals of cc14e6f and ab6b64b, and ran through
on its second set-up with every figure met.

Cause, as far as read: comparator 3's NOR latch flipping Q 1.5 ns into a slow StrongARM decision (XN
rising from 0.55 to 0.69 V over 1.5 ns, steps of 0.1 to 0.18 ns), the place of the earlier NaN stops
(section 'Timestep too small was a NaN'). The latch NMOS at 2u/1u decides more slowly, so the NOR
latch sees a slower edge.

Fix: none yet; signoff/pending, converter_stop.

| attempt | result |
|---|---|
| CI rehearsals of cc14e6f and ab6b64b | stop at 288.885 us; ran on the second set-up |
| its deck in plain ngspice, every node saved from 288.7 us | stopped at the same instant |

## The model gave no figure when its loop lost lock

Symptom: with the middle comparator's inputs crossed (the planted fault), six of twelve model runs
printed no sndr_db, and the fault was not caught (CI run of aa45831).

Cause: the model stopped with an error when a record held conversions not valid, and such a loop
drops out of lock now and then.

Fix: the SNDR of DOUT as captured (it holds its last value while DVALID is low), with
invalid_conversions printed; row model_lock holds it at 0 on the same runs.

| attempt | result |
|---|---|
| error on conversions not valid (CI run of aa45831) | 6 of 12 fault runs without a value: not caught |
| SNDR of DOUT as captured (CI run of 32d8704) | 31.3 to 39.4 dB in all 12, 0 to 65 conversions not valid: caught |
| the same, residue gain 10 in the low-power model | 387 conversions not valid and still 51.3 dB: hence row model_lock |

## Residue settling read against the output at the strobe

Symptom: the residue bench read 368.9 ns at ss_cold in fast mode, while the output was still 0.23 to
0.37% short of where it went at the strobe.

Cause: the settling time was taken against the output at the strobe, so a tail still inside the band
at the strobe shortened the reading.

Fix: the two measured conversions have phase 2 eight ticks longer, the strobe at its end, and the
settling is read against that output, less a straight drift from the window's last quarter. The
exponential fitted to the tail must end within 0.05% of it and the last quarter must be straight,
else the run fails; a unit test reads an exponential 0.77% short at the nominal strobe. Ramp ends
are piecewise-linear corners; phases and D lines are driven through 1 kOhm.

| residue bench, first-cut OTA | result |
|---|---|
| against the output at the strobe, every corner (CI run of 51cd4df) | gain 7.84 to 7.89; 280 to 369 ns fast, 756 to 1229 ns low power |
| the same, ss_cold fast, VICM 0.6 / 0.5 / 0.7 V (CI run of 32d8704) | 368.9 / 360.9 / 377.3 ns |
| against the settled output (`signoff sim ... residue --corner ss_cold --at speed=1`, bench of f037fc8, OTA of 7c9e9f0) | 400.08 / 386.35 / 416.28 ns |

## Residue amplifier short of its settling aim against the settled output

Symptom: against the settled output the first cut took 400 to 416 ns at ss_cold in fast mode, over
the 320 ns aim, with a loop time constant of 67 to 71 ns.

Cause: each output carries about 290 fF, 150 fF of it the nine comparators, and the OTA ran 5 uA of
tail current for a loop crossover of 2.3 MHz at ss_cold.

Fix: every main branch of the OTA twice as wide at the same current density (tail 10 uA, folding
sources 9 uA, cascode branches 4 uA), so gm/ID and the phase margin stay. The bias diodes and
ip_bias are unchanged.

| OTA (`signoff sim` residue and ota_loop) | ss_cold fast settle_ns, VICM 0.6 / 0.5 / 0.7 V | tail tau | ota_pm, tt fast | ota_loop p_uw, tt fast / low power |
|---|---|---|---|---|
| first cut, tail 5 uA | 400.08 / 386.35 / 416.28 | 68.7 ns | 85.9° | 16.24 / 5.92 uW |
| branches doubled, tail 10 uA (e11119b) | 225.75 / 215.82 / 236.70 | 36.8 ns | 88.3° | 26.60 / 8.66 uW |

## NMOS cascodes out of saturation at ff_hot

Symptom: at ff_hot the VCN diode sat at 0.574 V, the sinks at VDS 0.33 V, and at +-380 mV out the
low-side NMOS cascode had VDS 91 mV against a VDSsat of 159 mV.

Cause: the 0.3u/12u diode ran in strong inversion, so its VGS rose with the hotter corner's current
while the weakly inverted cascodes' VGS fell. In low power, with the diode's current at a quarter,
its VGS fell more than the cascodes' and the sinks sat at their knee.

Fix: a 0.6u/12u diode in moderate inversion, whose VGS falls with the cascodes'; two of ip_bias's
ICN units always on, so ICN falls to one half in low power (0.15 uW at tt). The ota_loop bench
prints the margins.

| VCN diode (scratch deck: OTA core and ip_bias alone, fast) | worst cascode / sink, VDS less VDSsat: tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.3u/12u (first cut) | 29 / 129 mV | 90 / 112 mV | -68 / 161 mV |
| 0.5u/12u | 95 / 65 mV | 147 / 56 mV | 12 / 87 mV |
| 0.6u/12u (kept) | 116 / 45 mV | 164 / 39 mV | 38 / 62 mV |
| 0.7u/12u | 132 / 29 mV | 178 / 25 mV | 58 / 42 mV |
| 0.8u/16u | 119 / 42 mV | 172 / 31 mV | 37 / 63 mV |
| 1u/12u | 167 / -4 mV | 208 / -3 mV | 103 / -1 mV |

| ICN in low power, 0.6u/12u diode (`signoff sim` ota_loop, speed 0, 72ac3dc) | tt | ss_cold | ff_hot |
|---|---|---|---|
| a quarter | sinks -3.3 mV; gain at 100 Hz 63.7 dB (65.6 fast) | sinks -3.0 mV | sinks +3.8 mV |
| one half (kept) | 141 / 46 mV | 187 / 35 mV | 69 / 70 mV |

## Settled-output check failed in low power

Symptom: with the tail check in place, two low-power residue runs failed it: ss_cold at VICM 0.6 V
(end -0.291087 V, fitted tail -0.290778 V) and ff_hot at 0.7 V (end 0.294474 V, fitted tail 0.293857
V).

Cause: at ss_cold the last conversion's step is small at P2's rise (within 11 mV of its end), so a
fit from 3% of the output took in the faster poles' first 30 ns. At ff_hot the output ramps at 0.40
mV/us once settled, in the positive conversion at VICM 0.7 V only: leakage onto the summing nodes at
85 C, 0.1 LSB over a conversion at the input.

Fix: the fit starts at 1% of the output, and a straight line fitted to the window's last quarter is
taken out as drift (drift_mv_us); a last quarter that is not straight fails.

| attempt | result |
|---|---|
| fit from 3%, no drift term | both runs failed the check |
| fit from 1%, drift taken out (kept; post script on the runs' residue.txt) | 690.35 and 421.21 ns |

## Sampled noise taken in reset

Symptom: the noise deck held RSTN low, so the reset switches tied VOP and VON to VCM and CMC to VBN,
and the amplification phase's noise was left out.

Cause: the deck's phase levels, not the circuit.

Fix: RSTN high in phase 1, CMC held as ota_loop holds it, and a second .noise in phase 2 (D = 512)
of VOP - VON, divided by the residue gain, added in quadrature (noise_v). The phase-2 nodes' DC
paths are noiseless.

| phase 2 DC paths, amplification integrated from | ss_cold fast: summing nodes in phase 2, noise_v |
|---|---|
| 1 TOhm, 100 Hz | 43 mV, 1.53 mV (leakage pulled the nodes down, the loop was open) |
| 1 GOhm, 10 kHz (kept) | 0.600 V, 0.240 mV |

## The comparator bench passed a dead comparator

Symptom: a comparator stuck at one output read -31.97 mV in every sample, sigma 0, and row
cmp_offset passed.

Cause: offset_mv was read at a fixed time, with nothing to tell a trip point inside the range from a
search that ran to its end.

Fix: the search covers +-31.97 mV (s0 (2 - 2^-ns)); a read signal rises only where the end point
lies more than one last step (0.03 mV) inside either end, and offset_v is found on its rise, so a
search that ran to an end leaves no value and fails the run. The bench's test runs the deck on
stand-in comparators with known trip points.

| stand-in (tests/test_comparator_bench.py) | offset_mv |
|---|---|
| trip point -5.4 mV / +31.0 mV | -5.4039 / +31.0308 |
| Q stuck low, Q stuck high, trip point +40 or -40 mV | no value (offset_v failed) |
| planted fault cmp_gate_reset_phase, patched copy of 5037ec5, tt, 30 samples | no value in 15 of 30 runs: row not measured |

## Comparator offset over its budget

Symptom: the offset sigma was 7.34 mV over 30 samples at tt (limit 8), whose one-sided 95% upper
bound is 9.4 mV, against the cell's budget of 5 mV.

Cause: the latch NMOS pair (0.6u/0.3u), not the input pair. With mismatch on one device group at a
time (record 'Comparator offset by device group') the latch NMOS gave 5.68 mV, the input pair 4.41,
the latch PMOS 2.28, the rest under 1 mV each. A wider pair conducts sooner, while the integration
has less gain; a long channel turns it on later.

Fix: latch NMOS 2u/1u, latch PMOS 3u/0.3u; input pair and input network unchanged, so the OTA's load
stays (cin_ff 14.62 fF before and after, one scratch deck at tt, hard step). Costs below from
scratch decks of the bench's at b669f29, no mismatch, input held through phase 2 (decision: strobe
to 0.6 V between XP and XN, of a 31 ns strobe; charge: the cell's supply charge a conversion). The
worst rise, 104 fC at ff_hot, is 1.1 uW for the nine at 1 MS/s and 0.3 uW at 250 kS/s. VOP - VON
moved by under 0.17 mV at the strobe with either sizing.

| corner | decision at 75 / 1 mV, as signed off | kept | charge at 1 mV, as signed off | kept |
|---|---|---|---|---|
| tt | 0.78 / 1.06 ns | 2.02 / 3.53 ns | 61 fC | 126 fC |
| ss_cold | 1.48 / 2.14 ns | 3.79 / 6.55 ns | 52 fC | 93 fC |
| ff_hot | 0.56 / 0.77 ns | 1.53 / 2.71 ns | 90 fC | 194 fC |

| latch NMOS, PMOS | latch NMOS share | row cmp_offset (30 samples, tt) |
|---|---|---|
| 0.6u/0.3u, 1u/0.3u (as signed off) | 5.68 mV | 7.34 mV |
| 4u/0.3u, 3u/0.3u | 5.34 mV | 6.83 mV |
| 1u/1u, 3u/0.3u | 2.82 mV | not run |
| 2u/1u, 3u/0.3u (kept) | 2.43 mV | 4.65 mV (b669f29; the same deck at ss_cold 3.84, ff_hot 5.99) |
| kept, 200 samples (make cmp-offset-record, b669f29) | | 4.42 mV, one-sided 95% upper bound 4.82 mV, mean +0.04 mV |

## The comparator's load on the OTA outputs

Symptom: ip_cmp's comment gave 8 fF of load on VOP and VON; with the far-plate anchors it was taken
as about 17 fF a side, the pair's full 10.7 fF of gate behind Cc plus the 8.3 fF anchor.

Cause: in phase 2 the pair's tail and channels are off, so the gate behind Cc is small.

Fix: the comparator bench measures the charge into the cell's VOP pin for a 10 mV step of VOP - VON
before a strobe (cin_ff); the comment gives about 12 fF; the eight other comparators in the bench
are switched input networks sized to it, about 90 fF a side in phase 2, besides 80 fF for Cf, the
CMFB's C1 and the wire.

| attempt | cin_ff |
|---|---|
| hard step, scratch deck, tt | 14.6 fF (the integration across the source's discontinuity, most likely) |
| 0.3 ns edges, the same scratch deck | 11.36 fF |
| bench, 30 samples a corner (`signoff sim ... comparator --corner C --samples 30 -j 1`, b669f29) | 11.24 fF mean at tt (10.7 to 12.4), 13.73 at ss_cold, 11.85 at ff_hot |

## Late lock from some phases of a band-edge sine

Symptom: in the logic's own bench (phase sweep: a −1 dBFS 20 kHz sine at 1 MS/s, 360 starting
phases at the first acquisition step) 20 phases needed 33 to 37 conversions from reset to lock,
against 32 (design review, item N10); the lock bench's stimulus, from the sine's peak, locked in 25.

Cause: the acquisition, not the hold-off. The first in-range result loads the history with zero
slope, so on a steep part of the sine (up to 57 LSB a conversion) the next conversion overranges,
and the step then restarts at 256 LSB away from an input that was known to a few LSB; the loop
went in range, out by 256, and back, three or four times. Where the steps reached their floor of 64
LSB while the input ran the same way, they gained only 7 LSB a conversion on it.

Fix: an overrange right after a single in-range result is taken as the input's slope: the
prediction moves 96 LSB, the result stays in the history, and the next in-range result fills the
missed conversion with the mid-point of the two, so tracking resumes with their slope. The step's
floor is 96 LSB, the in-range window's width. The phase sweep locks every phase within 28
conversions (`make logic-icarus`). The hold-off stays at 20: the start-up settles in 12 to 16
conversions (`make startup-record` on 56f3666), and 16 had locked once on wrong data (section 'The
CMFB starts from the wrong charge when EN and reset rise together'). Lock bench on transistors, the
logic of 065ba18: 24 conversions, false_locked 0, reruns 0 in the nine runs of lock and lock_cm at
ss_cold and three at tt (stim 0, VCM and VCM ± 0.1 V).

What was tried, each in the reference model (the rules changed in model/logic_ref.py) on the phase
sweep's stimulus, 360 phases, hold-off 20, the slope move 100 LSB where it applies; a still input
at every code for the last column:

| acquisition | −1 dBFS: worst (phases over 32) | 0 dBFS: worst (phases over 32) | still input, worst |
|---|---|---|---|
| as signed off: 256, halving to 64; zero slope after one result | 37 (20) | 40 (59) | 25 |
| floor 96 alone | 36 (21) | 39 (64) | 24 |
| slope rule, floor 96, no mid-point: zero slope again after the gap | 40 (24) | 57 over 32, some with no lock within 40 | not run |
| slope rule with mid-point, floor 64 | 33 (1) | 36 (18) | 25 |
| the same, floor 32 | 54 over 32, some with no lock within 40 | 78 over 32, some with no lock within 40 | 25 |
| the same, floor 64, step kept while the overrange keeps its sign | 31 (0) | 33 (1) | 26 |
| the same, floor 64, step doubled (to 256) while the overrange keeps its sign | 30 (0) | 33 (3) | 27 |
| slope rule with mid-point, floor 112 | 28 (0) | 28 (0) | no lock: the step jumps across the input |
| slope rule with mid-point, floor 96 (kept; move 96 as kept: the same figures) | 28 (0) | 29 (0) | 24 |

The slope move made no difference between 84 and 112 LSB at −1 dBFS (28 at each); 96 is the floor's
constant. With the kept rules a hold-off of 16 would lock every phase within 24 conversions but
leave no conversion over the start-up's 16 at ff_hot, and was not taken.

## CI over its two hours

Symptom: the CI run of 5f4fd46 did not finish within CI's 7,200 s; its spec part alone took 5,944 s
there. The same commit's CI here took 134 minutes on 8 cores: spec part 82 minutes (625
core-minutes), faults 51.

Cause: the crossed-comparator fault was caught on sndr_fast, so its copy ran that row's twelve model
runs (three corners, four samples), two at a time: 51 minutes. Beneath it, run times here vary by
up to two times from day to day (4.7 against 9.5 ms a Newton iteration on ff_hot fast flash searches:
the CI run of 5f4fd46, sample 1, against a scratch run without mismatch), so a CI that fits one day
misses on another.

Fix: row flash_sense (the model bench at tt, fast, no mismatch: comparators found only with their
sense inverted, at most 0); the fault is caught on it in one run. Open: signoff/pending, ci_cost.

| attempt | result |
|---|---|
| fault on sndr_fast (CI run of 5f4fd46 here) | 12 model runs two at a time, 51 minutes |
| fault caught by an own command, the model bench once through `signoff sim` | clean copy first, then the patched one: 13 + 11.5 minutes at tt (patched SNDR 33.36 dB), 8.5 + 10.5 at ff_hot |
| row flash_sense (kept; `signoff run --only spec --items=flash_sense`) | clean 0 in 594 s; patched 1 in 514 s |
| the same in CI (CI run of 1d801a0) | fault part 408 s, the patched run 1 comparator inverted, SNDR 33.36 dB (CI's minutes: signoff/pending, ci_cost) |
| KLU, scratch deck of the tt fast converter run of 5f4fd46, cut to 8 conversions | slower: ended unfinished after 4 minutes, against 2.7 with Sparse |
| xtrtol 2 / 3, the same deck | 11% fewer Newton iterations and the same seconds / stopped at 6.22 us |
| trap, the same deck | 16% fewer Newton iterations; not taken (section 'Flash thresholds off under trap') |
| gear with trtol 1, scratch deck of the tt flash search that stops at 27.9 us | stopped at 12.9 us |
