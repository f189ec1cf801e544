comparator: input-referred offset of one ip_cmp at threshold 0 (TP = TN = L16)
* One flash comparator with its input network, driven as in the converter at 1 MS/s: phases of the
* logic (P1 [0, 7), P1E [0.5, 6.5), P2 [7.5, 15.5), STB [14.5, 15) in ticks) with 0.3 ns edges
* through 1 kOhm (a phase buffer's output); the cell's P2 and STB as adc_core's strobe gate makes
* them at tt (P2C falls over 1 ns from STB's rise, STBC rises 0.5 ns later; P2C's closing again from
* STB's fall to P2's is left out, the decision is latched by then), VOP/VON from an ideal differential source
* through 3 kOhm (about the OTA's closed-loop output impedance) and loaded with 80 fF a side (the other
* eight comparators and the feedback network), taps from the real ip_ladder.
* VOP - VON (present in phase 2 only, zero in phase 1 as after the OTA's autozero) is searched by
* successive approximation, one conversion a step: after each strobe the bench moves it by s0/2^n
* against the decision (down after Q = 1), so after ns steps it sits within s0/2^ns of the trip
* point. Two warm-up conversions first. Each step reads Q in ticks 15.55..16.45, after the strobe and
* before P1E clears the latch. The search itself is bench-only behaviour (a capacitor on a
* behavioural current), outside the cell.
* offset_mv is the trip point in VOP - VON (mV): Q = 1 when VOP - VON > offset_mv.

.param tick = 62.5n
.param tconv = {16*tick}
.param tr = 0.3n
.param s0 = 16m
.param nwarm = 2
.param ns = 9
.param vcm = 0.6
* adc_core's strobe gate at tt: P2C's fall, and STBC's rise after P2C starts to fall
.param tp2c = 1n
.param dstb = 0.5n

VDD vdda 0 {vdd}
VSS vssa 0 0
VREFP vrefp 0 0.8
VREFN vrefn 0 0.4
VCMS vcm 0 {vcm}

* ---- phases (fast mode; one conversion = 16 ticks)
* P1: ticks 0 .. 7; P1E 0.5 .. 6.5 (opens half a tick before P1 falls); P2: 7.5 .. 15.5; STB: 14.5 .. 15
VP1   p1i   0 PULSE(0 {vdd} 0 {tr} {tr} {7*tick} {tconv})
VP1B  p1bi  0 PULSE({vdd} 0 0 {tr} {tr} {7*tick} {tconv})
VP1E  p1ei  0 PULSE(0 {vdd} {0.5*tick} {tr} {tr} {6*tick} {tconv})
VP1EB p1ebi 0 PULSE({vdd} 0 {0.5*tick} {tr} {tr} {6*tick} {tconv})
VP2   p2i   0 PULSE(0 {vdd} {7.5*tick} {tr} {tr} {8*tick} {tconv})
* the cell's P2, P2B and STB: adc_core's P2C, P2CB and STBC
VP2C  p2ci  0 PULSE(0 {vdd} {7.5*tick} {tr} {tp2c} {7*tick - tr} {tconv})
VP2CB p2cbi 0 PULSE({vdd} 0 {7.5*tick} {tr} {tp2c} {7*tick - tr} {tconv})
VSTB  stbi  0 PULSE(0 {vdd} {14.5*tick + dstb} {tr} {tr} {0.5*tick - dstb} {tconv})
RP1   p1i   p1   1k
RP1B  p1bi  p1b  1k
RP1E  p1ei  p1e  1k
RP1EB p1ebi p1eb 1k
RP2   p2ci  p2   1k
RP2B  p2cbi p2b  1k
RSTB  stbi  stb  1k

* ---- residue: searched level on CVD (1 F, so 1 A for 1 s is 1 V), updated in ticks 15.55..16.45
VW w 0 PULSE(0 1 {(nwarm-1)*tconv+15.55*tick} 1n 1n {0.9*tick-1n} {tconv})
CVD vdx 0 1
BUPD 0 vdx I = v(w) * {s0} * pow(0.5, floor((time+{tick})/{tconv}) - {nwarm}) * (v(q) > {vdd}/2 ? -1 : 1) / (0.9*{tick})
Bvd vd 0 V = v(vdx) * v(p2i)/{vdd}
Bop opi 0 V = {vcm} + 0.5*v(vd)
Bon oni 0 V = {vcm} - 0.5*v(vd)
ROP opi vop 3k
RON oni von 3k
CLP vop 0 80f
CLN von 0 80f

XLAD vrefp vrefn vssa l4 l7 l10 l13 l16 l19 l22 l25 l28 ip_ladder
* the other comparators' caps on the taps (each tap carries two input caps, L16 carries j = 0 only)
CT4 l4 0 32f
CT7 l7 0 32f
CT10 l10 0 32f
CT13 l13 0 32f
CT19 l19 0 32f
CT22 l22 0 32f
CT25 l25 0 32f
CT28 l28 0 32f
XCW q vssa cparasitic c=5f
XDUT vdda vssa vrefn vop von l16 l16 p1 p1b p1e p1eb p2 p2b stb q ip_cmp
* the logic's input on Q
CQ q 0 3f

.ic v(vdx)=0
.tran 1n {(nwarm+ns+0.5)*tconv} 0 10n
.meas tran offset_v FIND v(vdx) AT={(nwarm+ns)*tconv+2*tick}
.meas tran offset_mv PARAM='1000*offset_v'
.end
