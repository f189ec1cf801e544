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

## 'Timestep too small' at the logic's output edges (open)

To cut the converter run's cost (review L8), the clock was given as digital edges (d_source) in
place of an analog PULSE through a bridge, d_cosim's output delay was raised to a quarter tick (above
the largest analog step, so that d_cosim never cuts a step), and XSPICE's trtol was put back to 7.
On six fast conversions these gave the same residues within 25 uV with 40% fewer Newton iterations.
Longer runs stopped with 'timestep too small', a step of about 1e-20 s with no device named, exactly
at one of the logic's output events: the lock run at 6.2 us (digital clock alone), the fast
converter at 5.2, 17.2 and 18.2 us and the low-power one at 2.9 us (other combinations). The stop
moved with every setting tried (tstep, the bridges' rise time, the maximum step) and none cured it.
The converter and lock benches keep the analog clock, d_cosim's default delay and trtol 1. Under
that set-up every tt run finished, but the fast converter run at ss_cold stopped the same way at
38.2 us, 47 ns after a strobe.

One cause was found on a short deck that stopped at 15.9 ns. At the operating point the nine
comparators' SR latches sit at their metastable point (Q at 0.609 V), drawing about 96 uA from VDDA
in reset, and they stay there until the first strobe. Started with Q low (`.ic`), the same deck ran
through. A slow decision of a comparator whose input sits on its threshold leaves the latch in the
same state, which fits the stop at ss_cold. The planned fix is an NMOS that clears Q while P1E is
high (the logic has read the flash by then); on the short deck it gave a defined start and 13.5 uA in
reset. It is listed in signoff/pending and is not yet in the cell.

## Flash thresholds moved by the strobe's kickback (open)

The flash run (nine comparators strobed together on the real OTA output, `make flash`, records of
2026-12-22 at three corners) found the outer thresholds up to 5.2 LSB from nominal at tt, 7.9 LSB at
ss_cold and 3.4 LSB at ff_hot, against 1.3 LSB in the error budget. With q0 at its threshold the
eight comparators that decide at once kick VOP − VON by 54 mV within 1.25 ns through their input
caps, and the marginal one decides on the kicked output. The fix is to open the far-plate switches
to VOP/VON just before the strobe, so that the kick stays on each comparator's own floating caps; it
is listed in signoff/pending and not yet in the cell.
