residue: gain and settling of the residue amplifier, whole analog core from reset
.param tick = {speed > 0.5 ? 62.5n : 250n}
.param tconv = {16*tick}
.param tr = 0.3n
.param vr = 0.4
.param lsb = {2*vr/1023}
.param xin = {-vr + 976*lsb}
* input common mode, specified within VCM +- 0.1 V (review case S3 runs both ends)
.param vicm = 0.6

* ---- supply, board references
VDD vdda 0 {vdd}
VRPS vrps 0 0.8
RRP vrps vrefp 10
CRP vrefp 0 1n
VRNS vrns 0 0.4
RRN vrns vrefn 10
CRN vrefn 0 1n
VCMS vcms 0 0.6
RCM vcms vcm 10
CCM vcm 0 1n

* ---- input: code 976 about vicm, 500 ohm a side
VINP inps 0 {vicm + xin/2}
VINN inns 0 {vicm - xin/2}
RINP inps inp 500
RINN inns inn 500

* ---- pins and logic inputs at vddd
VEN en 0 {vddd}
VSPD speed 0 {speed*vddd}
* conversion 0 in reset, released in phase 1 of conversion 1
VRST rstn 0 PWL(0 0 {tconv + tick} 0 {tconv + tick + tr} {vddd})
* phases from conversion 1; P1ND and P1END are active low
VP1  p1nd  0 PULSE(0 {vddd} {tconv + 7*tick} {tr} {tr} {9*tick - tr} {tconv})
VP1E p1end 0 PULSE(0 {vddd} {tconv + 6.5*tick} {tr} {tr} {10*tick - tr} {tconv})
VP2  p2d   0 PULSE(0 {vddd} {tconv + 7.5*tick} {tr} {tr} {8*tick - tr} {tconv})
VSTB stbd  0 PULSE(0 {vddd} {tconv + 14.5*tick} {tr} {tr} {0.5*tick - tr} {tconv})
* Each edge's end is also a breakpoint of a source of its own, as ngspice loses a PULSE's next
* corner when a step lands an ulp before the edge; the next step, a tenth of the largest, then took
* the whole STB edge in one step (Design failures, 'Timestep too small at a PULSE edge').
VP1K  p1k  0 PULSE(0 1 {tconv + 7*tick + tr} {tr} {tr} {9*tick - tr} {tconv})
VP1EK p1ek 0 PULSE(0 1 {tconv + 6.5*tick + tr} {tr} {tr} {10*tick - tr} {tconv})
VP2K  p2k  0 PULSE(0 1 {tconv + 7.5*tick + tr} {tr} {tr} {8*tick - tr} {tconv})
VSTBK stbk 0 PULSE(0 1 {tconv + 14.5*tick + tr} {tr} {tr} {0.5*tick - tr} {tconv})
* D = 929, 1023, 929, 1023 in conversions 1..4: residues +47, -47, +47, -47 LSB, the largest in
* range (RESIDUES_LSB in benches/residue_post.py). Bits 1-4 and 6 follow sel, the others are set.
* The input sits at the top of the range because the step is then largest: the OTA runs open
* loop from P1's fall to P2's rise, and the sampling switches' injection drives VOP - VON the
* other way first (at P2's rise, tt: -1.02 V at code 970, -0.24 V at 559; settling, fast: 268
* against 232 ns).
VSEL sel 0 PULSE(0 1 {2*tconv} 1n 1n {tconv - 2n} {2*tconv})
BDPX dpx 0 V = v(p2d)*v(sel)
BDNX dnx 0 V = v(p2d)*(1 - v(sel))
VZERO zero 0 0

XCORE vdda 0 vrefp vrefn vcm inp inn en speed rstn p1nd p1end p2d stbd
+ p2d dpx dpx dpx dpx p2d dpx p2d p2d p2d
+ zero dnx dnx dnx dnx zero dnx zero zero zero
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 adc_core
.include $ROOT/spice/adc_core.spice

* gain and settle_ns from residue.txt: benches/residue_post.py
.save v(xcore.vop) v(xcore.von) v(p2d) v(stbd)
.tran 1n {5*tconv} 0 {tick/20}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
rusage tranpoints trantime
wrdata residue.txt v(xcore.vop) v(xcore.von) v(p2d) v(stbd)
.endc
.end
