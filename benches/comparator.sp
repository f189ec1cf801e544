comparator: input-referred offset of one ip_cmp at threshold 0 (TP = TN = L16)
* One flash comparator with its input network, driven as in the converter at 1 MS/s: phases of the
* logic (P1 [0, 7), P1E [0.5, 6.5), P2 [7.5, 15.5), STB [14.5, 15) in ticks) with 0.3 ns edges
* through 1 kOhm (a phase buffer's output); the cell's P2 and STB as adc_core's strobe gate makes
* them at tt (P2C falls over 1 ns from STB's rise, STBC rises 0.5 ns later; P2C's closing again from
* STB's fall to P2's is left out, the decision is latched by then), VOP/VON from an ideal
* differential source through 3 kOhm (about the OTA's closed-loop output impedance), taps from the
* real ip_ladder. The eight other comparators' inputs load VOP, VON and the taps as in adc_core,
* switched with the phases (NBIN below); 80 fF a side stands for the rest of the OTA's load.
* VOP - VON (present in phase 2 only, zero in phase 1 as after the OTA's autozero) is searched by
* successive approximation, one conversion a step: after each strobe the bench moves it by s0/2^n
* against the decision (down after Q = 1), so after ns steps it sits within s0/2^ns of the trip
* point. Two warm-up conversions first. Each step reads Q in ticks 15.55..16.45, after the strobe and
* before P1E clears the latch. The search itself is bench-only behaviour (a capacitor on a
* behavioural current), outside the cell.
* offset_mv is the trip point in VOP - VON (mV): Q = 1 when VOP - VON > offset_mv.
* cin_ff is the cell's load on VOP in phase 2: the charge into its VOP pin for a 10 mV step of
* VOP - VON in the second warm-up conversion (ticks 10 to 13, gone before its strobe), over VOP's
* step. It follows a strobe, as in the converter: before the first one the pair's tail sits low and
* its channels are off, and the gates load less.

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
VSTEP vstep 0 PULSE(0 10m {tconv + 10*tick} {tr} {tr} {3*tick} {100*tconv})
Bvd vd 0 V = (v(vdx) + v(vstep)) * v(p2i)/{vdd}
Bop opi 0 V = {vcm} + 0.5*v(vd)
Bon oni 0 V = {vcm} - 0.5*v(vd)
ROP opi vop 3k
RON oni von 3k
* the rest of the OTA's load: Cf's 40 fF through the feedback switch, the CMFB's C1 (20 fF) and
* adc_core's 20 fF wire estimate
CLP vop 0 80f
CLN von 0 80f

XLAD vrefp vrefn vssa l4 l7 l10 l13 l16 l19 l22 l25 l28 ip_ladder
* One input of another comparator, as ip_cmp's: far plate F to its tap in P1 and to the OTA output
* in P2, input cap (32.5 fF, the kit's cmim of 4.6u) to the floating gate G, anchor (8.3 fF, 2.3u) on
* F, G reset to VGR on P1E. Switches are smooth conductances (10 kOhm on); the pair's gate is a linear
* 3.5 fF (its channel is off while the tail is), set so that the input loads VOP about as the cell
* does (cin_ff, 11.2 fF mean of 30 samples at tt). In phase 1 a tap carries Cc and the anchor, 40.8 fF an input.
.subckt nbin OUT TAP VGR P1 P1E P2
B1 F TAP I = (v(F) - v(TAP)) * 1e-4 / (1 + exp((0.6 - v(P1)) / 0.05))
B2 F OUT I = (v(F) - v(OUT)) * 1e-4 / (1 + exp((0.6 - v(P2)) / 0.05))
BR G VGR I = (v(G) - v(VGR)) * 1e-4 / (1 + exp((0.6 - v(P1E)) / 0.05))
CC G F 32.5f
CA F 0 8.3f
CG G 0 3.5f
.ends nbin
* the eight other comparators of adc_core (c0 .. c8 but c4, TP and TN on L(4+3j) and L(28-3j))
XN0P vop l4 vrefn p1 p1e p2 nbin
XN0N von l28 vrefn p1 p1e p2 nbin
XN1P vop l7 vrefn p1 p1e p2 nbin
XN1N von l25 vrefn p1 p1e p2 nbin
XN2P vop l10 vrefn p1 p1e p2 nbin
XN2N von l22 vrefn p1 p1e p2 nbin
XN3P vop l13 vrefn p1 p1e p2 nbin
XN3N von l19 vrefn p1 p1e p2 nbin
XN5P vop l19 vrefn p1 p1e p2 nbin
XN5N von l13 vrefn p1 p1e p2 nbin
XN6P vop l22 vrefn p1 p1e p2 nbin
XN6N von l10 vrefn p1 p1e p2 nbin
XN7P vop l25 vrefn p1 p1e p2 nbin
XN7N von l7 vrefn p1 p1e p2 nbin
XN8P vop l28 vrefn p1 p1e p2 nbin
XN8N von l4 vrefn p1 p1e p2 nbin
XCW q vssa cparasitic c=5f
VIM vop vopc 0
XDUT vdda vssa vrefn vopc von l16 l16 p1 p1b p1e p1eb p2 p2b stb q ip_cmp
* the logic's input on Q
CQ q 0 3f

.ic v(vdx)=0
.tran 1n {(nwarm+ns+0.5)*tconv} 0 10n
* The search covers +-s0 (2 - 2^-ns). One that ends within its last step of either end (every
* decision the same: a dead or stuck comparator, or an offset beyond the range) brackets no trip
* point: READ then never rises, offset_v fails and the run with it.
.param vend = {s0*(2 - pow(0.5, ns))}
VRD rd 0 PULSE(0 1 {(nwarm+ns)*tconv+tick} 1n 1n {tick} {10*tconv})
BRD read 0 V = v(rd) * (abs(v(vdx)) < {vend - s0*pow(0.5, ns)} ? 1 : 0)
.meas tran offset_v FIND v(vdx) WHEN v(read)=0.5 RISE=1
.meas tran offset_mv PARAM='1000*offset_v'
.meas tran qin INTEG i(VIM) FROM={tconv + 9.9*tick} TO={tconv + 12.9*tick}
.meas tran vop0 FIND v(vop) AT={tconv + 9.9*tick}
.meas tran vop1 FIND v(vop) AT={tconv + 12.9*tick}
.meas tran cin_ff PARAM='1e15*qin/(vop1 - vop0)'
.end
