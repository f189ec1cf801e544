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

## 'Timestep too small' next to the logic's output edges

Converter and lock runs stopped with 'timestep too small' (step 1e-20 s) about 1 ns after a clock
edge, where the logic's outputs start their ramps: at 6.2 us in the lock run and at 14.2 us in the
fast converter run. d_cosim cannot roll its simulator back. When an analog step passes a clock
edge by more than d_cosim's output delay (1 ns by default), d_cosim cuts the step with a temporary
breakpoint, and the retry landed within 1e-20 s of it. The output delay is now a quarter tick,
longer than the largest analog step, so no step is ever cut. All logic outputs move together, so
the phases keep their timing. FAILURE_TSTEP
