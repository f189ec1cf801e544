flash: the nine thresholds, strobed together on the residue amplifier's output, whole analog core
.param tick = {speed > 0.5 ? 62.5n : 250n}
.param tconv = {16*tick}
.param tr = 0.3n
.param vr = 0.4
.param lsb = {2*vr/1023}
* search range +-9.45 LSB about nominal, three times the mismatch record's worst, last step 0.15 LSB
.param step0 = 4.8
.param nprobe = 7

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

* ---- searches: D = 512, input code 512 + r
* Nine interleaved successive approximations, bench-side behaviour outside the core: conversion
* 1 + 9m + j is probe m of comparator j (Q j, nominal 12 (j - 4) LSB), whose r (node stj, in LSB on
* 1 F) the bench moves by step0/2^m against the decision, in ticks 15..16 of the same conversion
* (after STB, before P1E clears Q at tick 16.5).
.subckt search st sel w q j=0
VSEL sel 0 PULSE(0 1 {(1 + j)*tconv - 0.3*tick} 1n 1n {tconv - 1n} {9*tconv})
VW w 0 PULSE(0 1 {(2 + j)*tconv - tick} 1n 1n {tick - 1n} {9*tconv})
CS st 0 1
BU 0 st I = v(w)*step0*pow(0.5, floor((time - (2 + j)*tconv + 2*tick)/(9*tconv)))*(v(q) > vdd/2 ? -1 : 1)/tick
.ends search
.ic v(st0)=-48 v(st1)=-36 v(st2)=-24 v(st3)=-12 v(st4)=0 v(st5)=12 v(st6)=24 v(st7)=36 v(st8)=48
XS0 st0 sel0 w0 q0 search j=0
XS1 st1 sel1 w1 q1 search j=1
XS2 st2 sel2 w2 q2 search j=2
XS3 st3 sel3 w3 q3 search j=3
XS4 st4 sel4 w4 q4 search j=4
XS5 st5 sel5 w5 q5 search j=5
XS6 st6 sel6 w6 q6 search j=6
XS7 st7 sel7 w7 q7 search j=7
XS8 st8 sel8 w8 q8 search j=8
BR r 0 V = v(sel0)*v(st0) + v(sel1)*v(st1) + v(sel2)*v(st2) + v(sel3)*v(st3) + v(sel4)*v(st4) +
+ v(sel5)*v(st5) + v(sel6)*v(st6) + v(sel7)*v(st7) + v(sel8)*v(st8)

* ---- input: r of the comparator served, switched at tick 15.7 (during P2), 500 ohm a side
BINP inps 0 V = 0.6 + 0.5*(-vr + (512 + v(r))*lsb)
BINN inns 0 V = 0.6 - 0.5*(-vr + (512 + v(r))*lsb)
RINP inps inp 500
RINN inns inn 500

* ---- pins and logic inputs at vddd; conversion 0 in reset, as in benches/residue.sp
VEN en 0 {vddd}
VSPD speed 0 {speed*vddd}
VRST rstn 0 PWL(0 0 {tconv + tick} 0 {tconv + tick + tr} {vddd})
VP1  p1nd  0 PULSE(0 {vddd} {tconv + 7*tick} {tr} {tr} {9*tick - tr} {tconv})
VP1E p1end 0 PULSE(0 {vddd} {tconv + 6.5*tick} {tr} {tr} {10*tick - tr} {tconv})
VP2  p2d   0 PULSE(0 {vddd} {tconv + 7.5*tick} {tr} {tr} {8*tick - tr} {tconv})
VSTB stbd  0 PULSE(0 {vddd} {tconv + 14.5*tick} {tr} {tr} {0.5*tick - tr} {tconv})
VZERO zero 0 0

XCORE vdda 0 vrefp vrefn vcm inp inn en speed rstn p1nd p1end p2d stbd
+ zero zero zero zero zero zero zero zero zero p2d
+ p2d p2d p2d p2d p2d p2d p2d p2d p2d zero
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 adc_core
.include $ROOT/spice/adc_core.spice

* thresholds from flash.txt: python3 benches/flash.py post
.save v(r) v(xcore.vop) v(xcore.von) v(stbd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
* tick/10, not tick/20: a quarter fewer points, outputs at the strobes within 10 uV
.tran 1n {(1 + 9*nprobe)*tconv} 0 {tick/10}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
rusage tranpoints trantime
wrdata flash.txt v(r) v(xcore.vop) v(xcore.von) v(stbd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
.endc
.end
