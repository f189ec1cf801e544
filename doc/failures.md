# Design failures

Each entry gives the failure as it was seen, its cause and the fix, with the run that showed it.

## Comparator offset bench too slow

The first deck stepped VOP − VON in 2 mV and 0.25 mV staircases over 45 us a sample, about
1.5 core-minutes a sample for 30 samples, and lost its first pass at `reset`. The linear search was
the cause. The bench now searches by successive approximation, one conversion a step, 11
conversions a sample: `signoff sim ... comparator --corner tt` gave an offset sigma of 4.68 mV over
30 samples (limit 8) at about 2.7 core-seconds a sample.

## Co-simulated outputs above bit 31 copied bits 0 to 3

With one 36-bit output vector, LOCKED and DVALID came out as copies of STB and P2. ngspice's
Verilator shim tests output bits with an int shift, so bit 32 and up alias bits 0 and up. The
wrapper now has two output ports of 4 and 32 bits, and the deck lists all 36 nodes in one output
list, MSB first, in the order of the generated outputs.h. A third bracket in the d_cosim line is read
as inout ports (ngspice warned "mismatched XSPICE/co-simulator output counts: 4/36"). The smoke deck
drives and reads every bit.

## Operating point of the core in reset

With every phase low in reset, the summing nodes, the CMFB capacitors and the comparators' gates had
no DC path, and the operating point failed. d_cosim's outputs are unknown at the operating point, and
a bridge's default undefined level is half the supply. The core now holds itself in phase 1 while
RSTN is low (a NAND with RSTN in each phase buffer, P1 and P1E taken active low), the bridges' undefined
level is 0, and the logic's reset is phase 1 too.

## CMFB started from an arbitrary charge

The residue deck started with the outputs at 1.16 V and read a gain of 3.9, because CMC has no DC
path in either phase. While RSTN is low the CMFB now holds CMC at the NMOS bias diode's gate and both
outputs at VCM, so C1 starts with its operating charge.

## P1E fell for half a tick after reset

After reset P1 stayed high into conversion 0 but P1E dropped for half a tick, which would add one
sample to a count of P1E falls. The flop now holds P1E high at the end of the reset interval
(`p1e <= (t <= 5) || (eoc && p1)`); the Icarus bench checks that both stay high until their normal
falls.

## The comparators' latches sat at their metastable point

A short converter deck stopped at 15.9 ns. At the operating point the nine
comparators' SR latches sit at their metastable point (Q at 0.609 V), drawing about 96 uA from VDDA
in reset, and they stay there until the first strobe. Started with Q low (`.ic`), the same deck ran
through. A slow decision of a comparator whose input sits on its threshold leaves the latch in the
same state, which fits the stop at ss_cold. On the short deck an NMOS that clears Q while P1E is high
gave a defined start and 13.5 uA in reset. Fix: that NMOS (XQR in ip_cmp, minimum size; a fifth of its width still cleared Q at ss_cold).
P1E is the clear because it rises at tick 16.5, half a tick after the logic reads Q on the edge that
ends tick 15 (the converter bench reads at tick 15.75); P1 rises on that very edge, P2 and STB fall
before it. The core's operating point now has every Q low and 13.5 uA from VDDA (tt, flash deck).
The ss_cold fast converter run has not been repeated with it.

## 'Timestep too small' at the logic's output events

Runs stop with the step cut to an eighth of ngspice's least step (about 1e-20 s) and no device
named ('cause unrecorded'), at or a few ns after one of the logic's output events: the strobe
(most), P1E's rise (Q cleared) or its fall. A deck stops at the same time on every run (ss_cold
fast at 7.34846 us and tt fast at 20.2235 us, in CI and on scratch copies alike). Under the set-up of
the first whole runs (reltol 1e-4, trtol 1, 0.5 ns clock edges, largest step a twelfth of a tick) one
of the fifteen converter and lock runs stopped; every cheaper set-up tried stopped more often.
Tried on 2026-12-22: a digital clock (d_source), a quarter-tick d_cosim delay and trtol 7 (40% fewer
Newton iterations on six conversions; long runs stopped at 5.2, 6.2, 17.2 and 18.2 us fast and
2.9 us low power).

On 2026-12-23, on scratch decks that stop at the same event every time:
- tt, low power, first P1E fall (2.94 us), largest step a quarter tick: the stop stayed with reltol
  1e-4, without xtrtol, with trap integration, rshunt 1e10 or 1e12, gmin 1e-15, 1 ns bridge edges,
  1 ns on the logic's input bridges, a d_cosim delay moved by 0.12 ns (the stop moves with the
  event); it went away with the largest step at a twelfth of a tick.
- ff_hot fast, a strobe during acquisition (16.23 us; the OTA outputs at the rails, the
  comparators' floating gates at 0.06 and 1.18 V), with a d_cosim delay of a tenth of a tick: the
  stop stayed with 0.5 ns clock edges and with the comparators' outputs read 0.3 tick late; it went
  away with the default 1 ns delay and with the tight set-up.
- ngspice's `resume` after such a stop does not go on from it: the log shows 'run starting' and a
  new operating point, and the analysis starts again at t = 0 (the logic is reset by RST_N there).
  The bench's resumes of 4753cd5 to 350a93c were whole reruns at reltol 1e-4: a run that stopped
  cost about two, and a stop that came back at the same time came back on each resume (CI of
  6687b3f: 144.897 us three times).
- The clock made inside the co-simulation (Verilator with --timing, no analog clock: 17% fewer
  Newton iterations): stops every few us, each exactly at a d_cosim output time (clock edge plus
  the delay), with a d_cosim delay of 1 ns and of 0.5 ns. Not kept.
- The shim that `ngspice vlnggen` links in frees its VerilatedContext when set-up returns, and the
  model goes on using it. With the project's own shim (benches/cosim/ip_logic_shim.cpp, which keeps
  it), the ss_cold deck stopped at 7.34846 us with the same 34,430 iterations: not the cause; the
  shim is kept for its own sake.
- A d_cosim delay of 0.5 ns in place of the default 1 ns: both decks above ran through, as did
  30-conversion fast runs at ss_cold and ff_hot and ten low-power conversions at tt; DOUT at tt the
  same code for code as with 1 ns. A largest step of an eighth of a tick stopped at tt (27.2 us).
- One threshold at half the supply on the logic's inputs in place of CMOS levels (0.3 and 0.7,
  UNKNOWN between): the ss_cold deck's stop at 7.34846 us fell as the nine Q nodes crossed 0.3
  together (P1E's clear); with one threshold it ran through, and so did a lock deck at ss_cold
  stim 1 that stopped at 20.35 us, after P1E's rise, with 0.5 ns alone. The tt deck's stop at a
  strobe (20.2235 us, 1 ns delay) stayed with one threshold. Stops at strobes are still seen with
  0.5 ns: a low-power converter run at ss_cold (CMOS levels) stopped at 444.9 us and its rerun on
  the other grid at 56.9 us; the tight rerun ran through (49 minutes). With the gates reset to
  VREFN (next note) lock runs at ss_cold, stim 1, stopped at strobes within 4 to 36 us on both
  cheap grids, all three at each common mode; the tight reruns ran through. On a deck that stops
  at 8.2235 us on both grids (ss_cold fast, a strobe), 1 ns delays on the logic's input bridges, an
  RC of 100 kOhm and 10 fF on each Q before its bridge, or a d_cosim delay of 0.25 ns each ran past
  it; the first two stopped at other strobes on longer decks (3.2, 6.2 and 9.2 us). In the CI run of
  51cd4df (76 minutes) 13 of the 21 converter and lock runs stopped: 4 finished on the second grid,
  9 with reltol 1e-4, none needed the tight set-up.
- In the CI run of 32d8704 five of the six converter runs stopped, nine stops in all, each within
  1 ns after the end of a falling CLK ramp (fast: 35.8 to 36.0 ns into the tick; low power: 129 to
  130 ns). On that run's tt fast deck (stops at 58.2233 us on both grids), rshunt
  1e12 stopped at the same time, trap at 45.2234 us, trap with rshunt at 31.2234 us (scratch runs
  to the end of the deck, 2026-12-24): trap and rshunt do not help the converter.
The cause is a NaN left in ngspice's solution (next section). d_cosim cannot take a step back: it
replays the logic's inputs once a step is accepted.

What the converter bench does (benches/converter.py): the largest step a twelfth of a tick, a d_cosim
delay of 0.5 ns, one input threshold at half the logic's supply; a run that stops
is run again from the start, first on another time grid (a largest step of an eleventh of a tick),
then with reltol 1e-4, then with the tight tolerances, and prints reruns (0 to 3).

## 'Timestep too small' was a NaN

Symptom: the converter and lock decks stopped with the step at an eighth of delmin (6.5e-21 s),
'cause unrecorded', 2 to 3 ns after the logic's outputs moved (previous section). The ss_cold fast
converter deck of the STEP set-up stopped at 8.2235 us every time.

Cause: at 8.2235044 us the nine StrongARMs regenerate together (STBB falling at 3.3 V/ns, DP at
-0.1 V; every Q and CLK at 0, EN and RSTN at the rail: no bridge input on its threshold, no logic
output due). With trtol 7 (xtrtol) the truncation-error control offered a 0.45 ns step
across the regeneration, where the latches' negative conductance outweighs C/h and the Newton matrix
passes through singular. PSP has no limiting ($limit), so in ngspice's 100 iterations a try (itl4
is raised to 100) the iterates ran off: the ladder's r3_cmc instances warned of V(i,c) above
vmax = 9.9e9 V. At such voltages PSP gives NaN (one NMOS alone: Vds = 1e5 V, -1.1e11 A;
1e8 V, NaN). ngspice does not restore the solution when it rejects a step, and OSDI models and
capacitors read it even on a step's first iteration, so the NaN came back on every try, each to the
iteration limit, down to delmin. NIconvTest fails a NaN without naming a node: 'cause unrecorded'.

Fix: STEP keeps ngspice's trtol for XSPICE decks (1, no xtrtol). The step across a regeneration
stays short and Newton converges. At ss_cold it takes fewer iterations a microsecond (2,800 to
3,000 against 4,100 to 4,400: trtol 7's large steps often failed Newton, 7 iterations a time point
against 3.3) on twice the time points, and 1.0 to 1.4 times the core-seconds a microsecond of a
trtol 7 run that does not stop. The rerun ladder stays: a NaN, once in, stops any run.

| ss_cold fast deck (STEP set-up), 2026-12-24 | printed |
|---|---|
| as in CI, 10 conversions | stop at 8.2235 us; 33,812 iterations, 4,817 points, 65 s |
| every node saved from 8.215 us | same stop; last step 0.24 ns, next try 0.45 ns |
| XSPICE input limiting off (convstep, convabsstep 10) | same stop; 30,642 iterations |
| cshunt 1e-18 | same stop |
| itl4 1000 | same stop; 1,001 iterations on each of the 12 tries |
| `set ngdebug` | 'non-convergence, node vddb is nan', ten times |
| lock deck, stim 1, 40 conversions | stop at 9.2235 us, NaN; 40,616 iterations, 5,543 points |
| trtol 3 (xtrtol 3), 10 conversions | ran through; 25,423 iterations, 7,696 points |
| trtol 3, lock deck, stim 1, 40 conversions | ran through, lock in 25; 97,857 iterations, 29,158 points |
| trtol 1 (fix), 10 conversions | ran through; 31,672 iterations, 9,697 points, 127 s |
| trtol 1, lock deck, stim 1, 40 conversions | ran through, lock in 25; 122,601 iterations, 36,973 points, 530 s |
| trtol 1, whole fast converter run (`converter.py converter`) | reruns = 0, err_max 6.2704 LSB (CI 6.11 to 6.27); 376,458 iterations, 114,864 points, 24 core-minutes |
| trtol 1, tt fast deck past the stop at 58.2233 us, 60 conversions | ran through; 177,217 iterations, 54,749 points, 20 core-minutes |

## The CMFB starts from the wrong charge when EN and reset rise together

The startup bench (EN and reset rising together at mid-scale, ``make startup-record``) finds the OTA
outputs' common mode 0.27 to 0.55 V above its held value in the first conversion, settling with a
ratio of about 0.66 a conversion (C1 against C1 + C2 of the switched-capacitor CMFB) to within 10 mV
in 9 to 12 conversions (doc/records/startup.txt, run of 2026-12-23 on 667ca49; 12 to 16 in the run
of 2026-12-25 on 56f3666, after the comparators' gate reset moved to VREFN). In reset the CMFB holds CMC at VBN,
which is 0 while EN is low, so C1 starts with the bias off. With EN already high (the residue deck,
the converter run) it starts within a few mV. A hold-off of 16 conversions (CI run of 6687b3f) let
the lock bench at ss_cold lock once on wrong data (stim 1, and stim 0 at VCM + 0.1 V: one
conversion each with LOCKED high and the error above 12 LSB), where the OTA starts at the rails; the
hold-off is back to 20. Open: a CMFB that starts with the bias (its reset held until the bias is up)
would let the hold-off shrink.

## Flash thresholds moved by the strobe's kickback

The flash run (nine comparators strobed together on the real OTA output, `make flash`, records of
2026-12-22 at three corners) found the outer thresholds up to 5.2 LSB from nominal at tt, 7.9 LSB at
ss_cold and 3.4 LSB at ff_hot, against 1.3 LSB in the error budget. With q0 at its threshold the
eight comparators that decide at once kick VOP − VON by 54 mV within 1.25 ns through their input
caps, and the marginal one decides on the kicked output. Fix: a strobe gate in adc_core (12 MOS,
shared) opens the comparators' phase-2 far-plate switches when STB rises (P2C) and strobes the tails
only once P2C is low (STBC), so each kick stays on its own comparator's caps. Flash records of
2026-12-23: worst 0.38 LSB at tt, 0.68 LSB at ss_cold, 0.38 LSB at ff_hot.

Two failures on the way, both from the far plates floating at the strobe. With the 0.5u/0.5u far-plate
switches, opening them injected charge that grows with the signal level: FP − FN moved by 42% of
VOP − VON (76 mV at −180 mV, tt), and the thresholds shrank (q2 by 7.3 LSB at tt; q0, q1, q7 and q8
beyond the search's range). The phase-2 switches are now 0.15u/0.13u and P2C falls over ~0.7 ns:
1.4% at tt. Then the ss_cold flash run measured no threshold: with nothing low-impedance behind the
input caps, the tail's rise lifted the floating gates through Cgs and left the PMOS pair at
Vsg ≈ 0.42 V, so decisions 150 mV from a threshold took ~20 ns and those near it none by the read. An 8 fF cap from each far plate to VSSA
holds them down (decisions 75 mV from the threshold in ~12 ns at ss_cold, injection 0.2%); 20 fF
worked too but slowed the residue's settling at tt from 268 to 387 ns. What the fix costs (residue
bench, fast mode, against the same cells before it): settling 319 against 266 ns at tt and 369
against 298 ns at ss_cold, gain 7.86 against 7.93; cmp_offset sigma 5.38 mV over 30 samples
(4.70 before); the flash deck 612 core-seconds at tt (548). The mismatch run of the whole flash (`make flash-mc`, six seeds at tt)
lost seed 2 to 'timestep too small' at its tenth strobe (10.906 us, node vrefp), the open failure
of the section above; whether the strobe gate makes it likelier is not known yet.

## False lock at the top of the common-mode range

Lock bench at ss_cold, DC one LSB below full scale (stim 1), input common mode VCM + 0.1 V, scratch
run of 2026-12-23 (signoff sim, the lock_cm case at stim 1): LOCKED rose on wrong data for two
conversions (DOUT 1002 and 1008 against 1022). At the last acquisition step the residue was 62 LSB,
over the over-range threshold (48 LSB), but the over-range comparator had not decided when the
strobe ended: the OTA's output common mode sat 56 mV above VCM, its floating gates near 0.65 V, so the
PMOS input pair had little Vsg at 1.08 V, and 71 mV left its latch at 0.54 V after 31 ns. The flash
read 'in range, c = 7'. At VCM the same case locked cleanly; the lock_cm rows ran stim 0 only.
Fix: the comparators' gates reset to VREFN (0.4 V) in place of VCM (ip_cmp's VGR); the same run then
decided in 6 ns and locked at conversion 25 with DOUT 1017. The lock_cm rows now run all three
stimuli at both ends of the range.

## Flash thresholds from one long amplification read out of order

To give the model its nine thresholds cheaply, a first deck held one amplification for 109 strobes
while the references closed in and swept the residue by 1 LSB a strobe (D = 1023). Comparators 4, 6
and 8 then read 1 and, one strobe later at a higher residue, 0 (tt, reltol 1e-3, scratch run of
2026-12-23). The cause is that the comparators' gates float through phase 2 and are reset only in
phase 1, so each strobe's kickback charge stays on them and moves the next decision. The model bench
now takes one decision a conversion, as the converter does: interleaved searches of 3, 1.5 and
0.75 LSB (28 conversions), and a second search over the whole range for a comparator found outside
the first (benches/blocks.py).

## Sampled noise read as 17.6 LSB

The first noise deck printed sqrt(onoise_total) and the model bench reported 17.6 LSB rms at the
sampler. ngspice's onoise_total is already the integrated rms voltage (0.19 mV here, the spectrum
integrated by hand from the same run gave the same), so the square root was wrong. The bench now
prints onoise_total: 0.22 LSB rms at tt (model bench, tt, low power, 2026-12-23).

## Flash searches and the noise deck stopped at ss_cold

In the model bench's first runs the flash searches stopped with 'timestep too small' ("trouble with
node vrefp") on up to four set-ups in a row at ss_cold, low power, and now and then at tt and
ff_hot, at a phase buffer's input edge; on one mismatch sample the transient operating point failed
outright. A reproducer ran through when only the order of the deck's lines changed, so the stop is
a numerical accident of gear integration, not the circuit (the node that ngspice names is only the
first one it checks). The searches now start with trap (same decisions, residues within 15 uV of
the run with an ideal reference), add rshunt (1 pS a node), and after a stop run again with another
integration, tolerance, probe offset or node order (benches/blocks.py): the four samples at
ss_cold, low power, then ran through on the first set-up (scratch signoff sim, 2026-12-23). In the
CI run of feb6931 the noise deck's operating point then failed on one of those samples (gmin and
source stepping, then the transient operating point). It now tries trap with reltol 1e-3 and
rshunt after a failure, which converged on that sample (0.226 LSB rms).
In the same CI run one fast run at ss_cold timed out: after its operating point had failed,
ngspice's transient fallback had scaled the searches' initial states (.ic) with the supplies, so
every probe sat at 0.62 of its nominal residue and seven comparators fell outside the first search.
The searches' states now start at 0 and each search adds its start in the residue; the four fast
samples at ss_cold then ran through, 52.74 to 53.10 dB (scratch signoff sim, 2026-12-23).

## Timestep too small at a PULSE edge

Symptom: the residue deck with phase 2 lengthened to 23 ticks (low power, ss_cold, VICM 0.5 V)
stopped at 31.625 us, the first instant of a STB edge, step 1.6e-20 s (an eighth of the least step),
'trouble with node vrefn'; the flash-search deck on set-up 2 (gear) at ss_cold, low power, stopped
at 57.75 us, a P1ND edge, 'trouble with node q0'. Both stop on every run of the same deck.

Cause, in three parts (scratch runs of 2026-12-24, ngspice 45):
- The STB corner was reached as a breakpoint that ngspice had summed from the previous corner:
  3.1624999999999996e-05, one ulp below 3.1625e-05. There the PULSE source works out its place in
  the period with a floor and finds itself at the end of the previous period, 3.4e-21 s before its
  next corner; that breakpoint is dropped as the current time, and the end of the 0.3 ns ramp is
  set only after the next step. ngspice then takes a tenth of the largest step, 1.25 ns, in backward Euler, and that one
  step holds the whole STB edge and the comparators' decision.
- Newton diverged on that step, and the kit's PSP model returned NaN: the first invalid operation
  of the run (floating-point traps enabled after the operating point) is a square root of
  -7.8e-10 inside psp103.osdi, in xcore.xc3.xl1d (the NOR latch's series PMOS), at
  3.1626249999999996e-05, the first try.
- ngspice cuts the step by eight and tries again, but an OSDI device starts each try from the last
  Newton iterate (the solution vector the failed try left), not from the last accepted point as the built-in
  models do in their predictor mode. After a NaN every try fails: 13 tries of 101 iterations
  (1313 for the last time point) down to the least step. The node named is only the first one
  checked ('vrefp', 'vrefn', 'q0' as the deck orders them); no pair of breakpoints was within ulps of
  each other, and neither PSP nor R3_CMC uses $limit.

Fix: each phase source has a second PULSE source, on a node of its own, shifted by the edge time,
so that every ramp end is a breakpoint whether or not the source itself loses it
(benches/residue.sp). The NaN inside PSP and the restart from the failed iterate are the
simulator's and the kit's, and are left as they are.

| run (residue deck lengthened, ss_cold, low power) | printed: gain, settle_ns, vocm_mv |
|---|---|
| as built, largest step tick/20 | stop 31.625 us, 51 s |
| STB edge 0.31 ns | stop 31.625 us |
| largest step tick/21 | ran through: gain 7.89572, settle 1183.8 ns, vocm -5.54 mV |
| KLU, tick/20; tick/21; edge 0.31 ns | ran through: 7.89487 / 7.90455 / 7.89949, 1196 / 1190 / 1234 ns |
| STB edge 3 ns | ran through |
| phase edges tick/100 (2.5 ns) | ran through, 7.89570, 1182.7 ns, but vocm -3.66 mV (moved) |
| ramp ends as breakpoints of their own | ran through: 7.89573, 1183.2 ns, vocm -5.53 mV |

| residue deck as in CI, ss_cold, low power / fast | printed: gain, settle_ns, vocm_mv |
|---|---|
| as built | 7.89091, 1229.21 ns, -1.58 mV / 7.86389, 368.93 ns, -13.74 mV |
| KLU | 7.89672, 1240.44 ns, -1.59 mV / 7.86381, 368.96 ns, -13.74 mV |
| ramp ends as breakpoints of their own | 7.89092, 1228.84 ns, -1.57 mV / 7.86390, 368.86 ns, -13.73 mV |

The flash-search deck (set-up 2, gear, ss_cold, low power) stops the same way: at 57.75 us with
Sparse and with KLU, the first NaN in xcore.xc3.xl2d at 57.7525 us, a tenth of its largest step
after the P1ND corner, where the end of the 2 ns ramp would have given 0.2 ns; with 5 ns edges it
stopped at 95.628 us, in a STB edge. With the four ramp-end sources added it ran through:

| flash-search deck, set-up 2 (probe offset 0.33 LSB) | thresholds at the output (mV), gain, settle_ns |
|---|---|
| as built, gear, reltol 1e-3 (Sparse; KLU) | stop 57.75 us (both) |
| ramp-end sources, gear, reltol 1e-3 | -302.19 -227.73 -153.27 -78.80 -4.33 70.14 153.91 228.38 302.84; 7.93522; 1155.2 |
| ramp-end sources, gear, reltol 1e-4 | -302.18 -227.73 -153.26 -78.80 -4.33 70.14 153.92 228.38 302.84; 7.93525; 1155.0 |
| as built, trap, reltol 1e-3 | -292.86 -218.40 -153.25 -69.48 -4.33 79.45 144.61 219.08 302.84; 7.93500; 1167.9 |

Trap at reltol 1e-3, the searches' first set-up, decided six probes the other way from gear at
reltol 1e-4, two search steps (9.3 mV at the output) on six comparators.

## Flash search decks stopped with no jump in their sources

Symptom: the model bench's flash searches stopped with 'timestep too small' in 5 of 8 runs at tt and
2 of 8 at ss_cold (8 stopped set-ups in all; scratch signoff sim of 7e9942f, 2026-12-24).

Cause: not the search current, a B-source that jumped with v(q). A deck that moves each search
state through tanh((vdd/2 - v(q))/30 mV) inside a PWL window whose edges fall on STB's and P2's
stopped at the very point where the old deck stopped (tt fast, sample 1, conversion 15, tick
0.528). Every stop lies 0 to 2.5 ns after P1E or STB rises, where the nine latches clear or the
nine StrongARMs fire: the lost ramp-end breakpoint of the previous note.

Fix: the smooth deck (same figures as the tight set-up on trap, reltol 1e-3: thresholds within
0.01 mV, gain within 2e-5, settling within 1.1 ns, 114 s against 307 s, tt sample 2), with each
phase edge's end a breakpoint of a source of its own and the board references as in the other
benches. A stopped search still runs again on the next of four set-ups and prints flash_reruns.

| deck, set-up | tt fast sample 1 | sample 2 | sample 3 |
|---|---|---|---|
| old, trap 1e-3 | stop, conv 15 tick 0.528 | stop, conv 20 tick 14.538 | ran |
| smooth, trap 1e-3 | stop, conv 15 tick 0.528 | ran, 114 s | stop, conv 19 tick 0.530 |
| smooth, gear 1e-3 | ran | | |
| old, gear 1e-3, ramp-end sources (ss_cold, low power, the deck that stopped at 57.75 us) | ran, 12,388 points | | |

## The logic's clock in the digital domain

Symptom: with CLK made by a d_source inside the digital domain (no analog clock, no bridge), a
12-conversion fast deck at tt took 36% fewer time points and 18% fewer Newton iterations than
with the analog clock (5,290 against 8,228 points), but whole runs stopped at nearly every set-up,
the tight one too (scratch runs of 2026-12-24). A smooth clock with no breakpoints saved 21% of the
iterations (the last two rows: signoff sim of a 12-conversion converter command, tt, fast, commit
7c9e9f0, both runs side by side).

Cause: the stops fall exactly on the logic's output events (a clock edge plus the d_cosim delay),
at a strobe or at P1E's rise. The analog clock's ramps were keeping the step short around each of
those events. Without them the step grows across the comparators' regeneration and the NaN of
the note 'Timestep too small was a NaN' follows.

Fix: none kept. The analog clock stays (4 ns edges, each ramp end a breakpoint of a source of its
own). Guards at the two regenerating events alone did not hold the step short enough.

| deck (fast, 128 conversions unless noted) | printed |
|---|---|
| analog clock, trtol 7, tt, 12 conversions | 27,073 iterations, 8,228 points, 196 s |
| d_source clock, trtol 7, tt, 12 conversions | step set-up stopped at 1.21925 us; step_b ran: 22,284 iterations, 5,290 points, 165 s |
| d_source clock, d_cosim delay 1 ns, tt, to 13 us | stop at 6.21975 us |
| d_source clock, d_cosim delay 6 ns (above the largest step), tt, to 13 us | stop at 7.34975 us |
| d_source clock, trtol 1, tt | all four set-ups stopped (1.21925, 18.2205, 4.21925, 13.2192 us) |
| d_source clock, trtol 1, guard sources with corners 0, 0.5, 1.5 and 3 ns after STB and P1E rise, tt | stop at 9.22014 us, 0.76 ns after a strobe |
| analog clock, trtol 1, ss_cold | ran through: reruns 0, err_max 6.2704 LSB, 24.9 minutes |
| analog clock, trtol 1, tt, 12 conversions | 40,411 iterations, 12,935 points, 240 s |
| smooth clock, no breakpoints (a tanh of a sine, read by the bridge at the solver's points), trtol 1, tt, 12 conversions | 32,089 iterations, 8,777 points, 189 s: 21% fewer iterations; not kept, as the logic's clock edge then lands up to one step (5.2 ns) late |

## Flash thresholds off under trap

Symptom: row model_agree read 3.87 dB at ff_hot in low power (limit 1.5; CI rehearsal of cc14e6f):
the model's thresholds, from the flash search, were 25 mV high for q0 to q7, while the converter's
own decisions at the same corner put them where they belong (q4 between -1.1 and 3.3 mV, q5 between
68.5 and 74.2 mV).

Cause: trap integration of the search deck with the enlarged comparator latch. The same deck read
the nominal thresholds with gear, and with trap on the latch as signed off; a tenfold smaller step
under trap did not help.

Fix: the searches run on gear first. Scratch runs of that CI run's search deck, ff_hot, low power,
plain ngspice (threshold brackets of q0, q4 and q8, mV):

| deck | q0 | q4 | q8 | analysis |
|---|---|---|---|---|
| trap 1e-3 (CI set-up 1) | -280..-271 | 17..26 | 295..304 | 121 s |
| trap 1e-3, largest step a tenth | -280..-271 | 17..26 | 295..304 | 310 s |
| trap 1e-3, latch as signed off | -299..-290 | -2..7 | 295..304 | 117 s |
| gear 1e-4 | -299..-290 | -2..7 | 295..304 | 240 s |
| gear 1e-3 (kept) | -299..-290 | -2..7 | 295..304 | 152 s |

The planted fault adc_core_cmp4_inputs_crossed went uncaught in that run, as one of its twelve
model runs (ss_cold, fast, sample 3) stopped on all four set-ups: trap 1e-3 at 9.91 us, gear 1e-3
(offset 0.33 LSB) at 17.03 us, and both reltol 1e-4 set-ups at their first time point. Its deck on
gear 1e-3 with the offset at 0.67 LSB ran through.

With gear alone (CI rehearsal of ab6b64b: gear 1e-3 at offsets 0, 0.33 and 0.67 LSB, then gear
1e-4), ff_hot low power read 0.04 dB, but the model runs at tt, sample 3, stopped on every set-up
in both modes (rows sndr_fast, sndr_lp and model_lock without a value); on trap 1e-3 they had run
through. The set-ups are now gear 1e-3, then the four earlier ones (trap 1e-3; gear 1e-3 at 0.33
LSB; trap 1e-4 at 0.33; gear 1e-4 at 0.67), then gear 1e-3 at 0.67 LSB. The set-up on which each
run of either rehearsal ran is in the list, and a run that gear 1e-3 serves keeps its thresholds.

## A converter stop in the enlarged comparator's latch

Symptom: the converter run at ss_cold in low power stopped once with 'timestep too small' at
288.885 us (step 2.6e-20 s, cause unrecorded) in both CI rehearsals (cc14e6f, ab6b64b) and ran
through on its second set-up with every figure met. Its deck, run again in plain ngspice with all
nodes saved from 288.7 us, stopped at the same instant.

Cause, as far as read: comparator 3's NOR latch flipping Q 1.5 ns into a slow StrongARM decision
(XN rising from 0.55 to 0.69 V over 1.5 ns, steps of 0.1 to 0.18 ns), the place of the earlier
NaN stops ('Timestep too small' was a NaN). The latch NMOS at 2u/1u decides more slowly, so the
NOR latch sees a slower edge.

Fix: none yet; signoff/pending, converter_stop.

## The model gave no figure when its loop lost lock

The model stopped with an error when a record held conversions not valid. With the middle
comparator's inputs crossed (the planted fault), the loop drops out of lock now and then, and in the
CI run of aa45831 six of the fault's twelve model runs printed no sndr_db, so the fault was not
caught. A converter that loses lock still has an output: the model now takes the SNDR of DOUT as
captured, which holds its last value while DVALID is low, and prints invalid_conversions. The fault
then gave 31.3 to 39.4 dB in all twelve runs, 0 to 65 conversions not valid, and was caught (CI
run of 32d8704; scratch `signoff sim` runs before it gave the same range). As the SNDR alone no
longer fails a loss of lock (a residue gain of 10 in the low-power model gave 387 conversions not
valid and still 51.3 dB), the row model_lock holds invalid_conversions at 0 on the same runs.

## Residue settling read against the output at the strobe

Symptom: the residue bench read 368.9 ns at ss_cold in fast mode, while the output was still 0.23 to
0.37% short of where it went at the strobe.

Cause: the settling time was taken against the output at the strobe, so a tail still inside the
band at the strobe shortened the reading.

Fix: the two measured conversions of the residue bench have phase 2 eight ticks longer, with the
strobe at its end, and the settling is read against that output, less a straight drift from the
window's last quarter. The exponential fitted to the tail must end within 0.05% of it, and the last
quarter must be a straight line, else the run fails. A unit test reads the true time of an
exponential that is 0.77% short at the nominal strobe. Ramp ends are piecewise-linear corners,
and the phases and D lines are driven through 1 kOhm.

| residue bench, ss_cold fast, first-cut OTA (VICM 0.6 / 0.5 / 0.7 V) | settle_ns |
|---|---|
| against the output at the strobe (CI run of 32d8704) | 368.9 / 360.9 / 377.3 |
| against the settled output (`signoff sim signoff/initpredict.toml residue --corner ss_cold --at speed=1`, bench of f037fc8 on the OTA of 7c9e9f0) | 400.08 / 386.35 / 416.28 |

## Residue amplifier short of its settling aim against the settled output

Symptom: against the settled output the first cut took 400 to 416 ns at ss_cold in fast mode, over
the 320 ns aim, with a loop time constant of 67 to 71 ns.

Cause: each output carries about 290 fF, 150 fF of it the nine comparators, and the OTA ran 5 uA
of tail current for a loop crossover of 2.3 MHz at ss_cold.

Fix: every main branch of the OTA twice as wide at the same current density (tail 10 uA, folding
sources 9 uA, cascode branches 4 uA), so gm/ID and the phase margin stay where they were. The bias
diodes and ip_bias are unchanged.

| OTA (`signoff sim` residue and ota_loop) | ss_cold fast settle_ns, VICM 0.6 / 0.5 / 0.7 V | tail tau | ota_pm, tt fast | ota_loop p_uw, tt fast / low power |
|---|---|---|---|---|
| first cut, tail 5 uA | 400.08 / 386.35 / 416.28 | 68.7 ns | 85.9° | 16.24 / 5.92 uW |
| branches doubled, tail 10 uA (e11119b) | 225.75 / 215.82 / 236.70 | 36.8 ns | 88.3° | 26.60 / 8.66 uW |

## NMOS cascodes out of saturation at ff_hot

Symptom: at ff_hot the VCN diode sat at 0.574 V, the sinks at VDS 0.33 V, and at an output of
+-380 mV the low-side NMOS cascode had VDS 91 mV against a VDSsat of 159 mV (op with the output held
by a DC loop, CMC as the CMFB holds it, twice-size OTA).

Cause: the 0.3u/12u diode ran in strong inversion, so its VGS rose with the hotter corner's current
while the weakly inverted cascodes' VGS fell.

Fix: a 0.6u/12u diode in moderate inversion, whose VGS falls with the cascodes'. Margins (VDS less
VDSsat) at +-380 mV out, worst cascode and worst sink, from the same op (a scratch deck, the OTA
core and ip_bias alone, fast mode); the ota_loop bench now prints them:

| VCN diode | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.3u/12u (first cut) | 29 / 129 mV | 90 / 112 mV | -68 / 161 mV |
| 0.5u/12u | 95 / 65 mV | 147 / 56 mV | 12 / 87 mV |
| 0.6u/12u (kept) | 116 / 45 mV | 164 / 39 mV | 38 / 62 mV |
| 0.7u/12u | 132 / 29 mV | 178 / 25 mV | 58 / 42 mV |
| 0.8u/16u | 119 / 42 mV | 172 / 31 mV | 37 / 63 mV |
| 1u/12u | 167 / -4 mV | 208 / -3 mV | 103 / -1 mV |

Low power: with the diode's current at a quarter, as the branches', its VGS fell more than the
cascodes' and the sinks sat at their knee: VDS less VDSsat -3.3 mV at tt, -3.0 mV at ss_cold and
+3.8 mV at ff_hot (ota_loop, speed 0), and the OTA's gain at 100 Hz in the loop fell from 65.6 to
63.7 dB at tt. Fix: two of ip_bias's ICN units always on, so that ICN falls to one half in low power
(0.15 uW at tt). ota_loop, speed 0 / 1, worst cascode / sink (signoff sim ota_loop, each corner, the
commit that adds this paragraph):

| low-power ICN | tt | ss_cold | ff_hot |
|---|---|---|---|
| a quarter | -3.3 mV sinks | -3.0 mV sinks | +3.8 mV sinks |
| one half (kept), low power | 141 / 46 mV | 187 / 35 mV | 69 / 70 mV |
| one half (kept), fast | 116 / 45 mV | 164 / 39 mV | 38 / 62 mV |

## Settled-output check failed in low power

Symptom: with the tail check in place, two low-power residue runs failed it: ss_cold at VICM 0.6 V
(end -0.291087 V, fitted tail -0.290778 V) and ff_hot at 0.7 V (end 0.294474 V, fitted tail
0.293857 V).

Cause: at ss_cold the step of the last conversion is small at P2's rise (within 11 mV of its end),
so the fit from 3% of the output took in the faster poles' first 30 ns. At ff_hot the output ramps
at 0.40 mV/us once settled, in the positive conversion at VICM 0.7 V only: leakage onto the summing
nodes at 85 C, 0.1 LSB over a conversion at the input.

Fix: the fit starts at 1% of the output, and a straight line fitted to the window's last quarter
is taken out as drift (printed as drift_mv_us); a last quarter that is not a straight line fails.
The same waveforms then read 690.35 and 421.21 ns (post script run again on the runs'
residue.txt).

## Sampled noise taken in reset

Symptom: the noise deck held RSTN low, so the reset switches tied VOP and VON to VCM and CMC to VBN,
and the amplification phase's noise was left out.

Fix: RSTN high in phase 1, CMC held as ota_loop holds it, and a second .noise in phase 2 (D = 512)
of VOP - VON, divided by the residue gain, added in quadrature (noise_v). The DC paths of the
phase-2 nodes are noiseless.

| noise deck, phase 2 DC paths, amplification integrated from | ss_cold fast: summing nodes in phase 2, noise_v |
|---|---|
| 1 TOhm, 100 Hz | 43 mV, 1.53 mV (leakage pulled the nodes down, the loop was open) |
| 1 GOhm, 10 kHz (kept) | 0.600 V, 0.240 mV |

## The comparator bench passed a dead comparator

Symptom: the offset search printed its end point whether or not the decisions ever changed; a
comparator stuck at one output read -31.97 mV in every sample, sigma 0, and row cmp_offset passed.

Cause: offset_mv was read at a fixed time, with nothing to tell a trip point inside the range from
a search that ran to its end.

Fix: the search covers +-31.97 mV (s0 (2 - 2^-ns)); a read signal rises only where the end point lies
more than one last step (0.03 mV) inside either end, and offset_v is found on its rise, so a search
that ran to an end leaves offset_v and offset_mv without a value and fails the run. The comparator
bench's test runs the deck in plain ngspice on stand-in comparators with known trip points.

| stand-in (tests/test_comparator_bench.py) | offset_mv |
|---|---|
| trip point -5.4 mV | -5.4039 |
| trip point +31.0 mV | +31.0308 |
| Q stuck low, Q stuck high, trip point +40 or -40 mV | no value (offset_v failed) |
| planted fault cmp_gate_reset_phase, patched copy of 5037ec5, tt, 30 samples | no value in 15 of 30 runs: row not measured |

## Comparator offset over its budget

Symptom: the offset sigma was 7.34 mV over 30 samples at tt (limit 8), whose one-sided 95% upper
bound is 9.4 mV, against the cell's budget of 5 mV.

Cause: the latch NMOS pair (0.6u/0.3u), not the input pair. With mismatch on one device group at a
time (record 'Comparator offset by device group'), the latch NMOS gave 5.68 mV, the input pair 4.41,
the latch PMOS 2.28, the rest under 1 mV each. Width alone did not help the NMOS: at 4u/0.3u (area
times 6.7) it still gave 5.34 mV, as a wider pair conducts sooner, while the integration has less
gain. A long channel turns it on later.

Fix: latch NMOS 2u/1u and latch PMOS 3u/0.3u; input pair and input network unchanged, so the load
on the OTA stays as it was (cin_ff 14.62 fF before and after in one scratch deck at tt, the hard
step of the next note). Scratch decks made from the bench's at b669f29, without mismatch and with a
fixed input held through phase 2, gave the table below (decision: the cell's strobe to 0.6 V between
XP and XN, of a 31 ns strobe; charge: the cell's supply charge a conversion). The worst rise, 104 fC
at ff_hot, is 1.1 uW for the nine at 1 MS/s and 0.3 uW at 250 kS/s. VOP - VON moved by the same
amount at the strobe with either sizing (under 0.17 mV at 300 mV, the source settling), as the far
plates leave the OTA outputs before the tail turns on.

| corner | decision, 75 mV / 1 mV, as signed off | kept sizes | charge at 1 mV, as signed off | kept |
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

Record of 200 samples at tt (make cmp-offset-record, b669f29): sigma 4.42 mV, one-sided 95% upper
bound 4.82 mV, mean +0.04 mV.

## The comparator's load on the OTA outputs

Symptom: ip_cmp's comment gave 8 fF of load on VOP and VON; with the far-plate anchors it was
taken as about 17 fF a side, the pair's full 10.7 fF of gate behind Cc plus the 8.3 fF anchor.

Cause: in phase 2 the pair's tail is off and its channels are off, so the gate behind Cc is small.
The comparator bench now measures the charge into the cell's VOP pin for a 10 mV step of VOP - VON
before a strobe (cin_ff): 11.24 fF mean at tt (10.7 to 12.4), 13.73 at ss_cold, 11.85 at ff_hot,
30 samples each (`signoff sim signoff/initpredict.toml comparator --corner C --samples 30 -j 1`,
b669f29). A hard step in a scratch deck read 14.6 fF, most likely from the integration across the
source's discontinuity; the bench's step has 0.3 ns edges (11.36 fF in the same scratch
deck).

Fix: the comment gives about 12 fF; the eight other comparators in the bench are switched input
networks sized to that figure, about 90 fF a side in phase 2, besides 80 fF for Cf, the CMFB's C1
and the wire.

## Late lock from some phases of a band-edge sine

Symptom: in the logic's own bench (phase sweep: a −1 dBFS 20 kHz sine at 1 MS/s, 360 starting
phases at the first acquisition step) 20 phases needed 33 to 37 conversions from reset to lock,
against 32 (design review, item N10); the lock bench's stimulus, from the sine's peak, locked in 25.

Cause: the acquisition, not the hold-off. The first in-range result loads the history with zero
slope, so on a steep part of the sine (up to 57 LSB a conversion) the next conversion overranges,
and the step then restarts at 256 LSB away from an input that was known to a few LSB; the loop
went in range, out by 256, and back, three or four times. Where the steps reached their floor of 64
LSB while the input ran the same way, they gained only 7 LSB a conversion on it.

Fix: an overrange right after a single in-range result is taken as the input's slope. The
prediction moves 96 LSB (two conversions of 36 to 64 LSB a conversion), the result stays in the
history, and the next in-range result fills the missed conversion with the mid-point of the two,
so tracking resumes with their slope. The step's floor is 96 LSB, the in-range window's width. The
phase sweep then locks every phase within 28 conversions (`make logic-icarus`). The hold-off stays
at 20: the start-up record, made again after the comparators' gate reset moved to VREFN (`make
startup-record` on 56f3666), settles in 12 to 16 conversions (15 at ss_cold and 16 at ff_hot, fast
mode), where the record before read 9 to 12, and a hold-off of 16 had locked once on wrong data
(section 'The CMFB starts from the wrong charge when EN and reset rise together'). On transistors
the lock bench then locked in 24 conversions in all nine runs of rows lock and lock_cm at ss_cold
and in the three at tt (stim 0, VCM and VCM ± 0.1 V), with false_locked 0 and reruns 0 in each
(`signoff sim ... lock --corner ss_cold --at stim=-1,0,1` and `--corner tt --at stim=0`, the logic
of 065ba18).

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
