residue: gain and settling of the residue amplifier on transistors, loaded by the real flash
* The whole analog core (adc_core: phase buffers, bias, OTA with CMFB, autozero switches, the split
* array with its bottom-plate and reference switches, the ladder and the nine comparators) with its
* logic inputs driven from bench sources with 0.3 ns edges at the converter's timing: P1 ticks
* [0,7), P1E [0.5,6.5), P2 [7.5,15.5), STB [14.5,15). The input sits at code 559 (DC, 500 ohm a
* side); D is 512 in conversions 0 and 1 (residue +47 LSB, the largest in range below the +48
* overrange) and 606 in conversion 2 (residue -47 LSB). One code scale: code D is -VR + D 2VR/1023.
*   gain      = (v1 - v2) / (94 LSB), v1, v2 = VOP - VON at tick 15.4 of conversions 1 and 2
*   settle_ns = from P2's rise in conversion 2 (a -47 LSB step from the autozero level) until
*               VOP - VON stays within 0.5 % of its final value v2
.param tick = {speed > 0.5 ? 62.5n : 250n}
.param tconv = {16*tick}
.param tr = 0.3n
.param vr = 0.4
.param lsb = {2*vr/1023}
.param xin = {-vr + 559*lsb}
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
VINP inps 0 {0.6 + xin/2}
VINN inns 0 {0.6 - xin/2}
RINP inps inp 500
RINN inns inn 500
VEN en 0 {vddd}
VSPD speed 0 {speed*vddd}
VP1  p1d  0 PULSE(0 {vddd} 0 {tr} {tr} {7*tick - tr} {tconv})
VP1E p1ed 0 PULSE(0 {vddd} {0.5*tick} {tr} {tr} {6*tick - tr} {tconv})
VP2  p2d  0 PULSE(0 {vddd} {7.5*tick} {tr} {tr} {8*tick - tr} {tconv})
VSTB stbd 0 PULSE(0 {vddd} {14.5*tick} {tr} {tr} {0.5*tick - tr} {tconv})
* bits that differ between D = 512 and 606 switch by conversion: sel is 1 in conversion 2
VSEL sel 0 PULSE(0 1 {2*tconv} 1n 1n {tconv - 2n} {3*tconv})
BDPX dpx 0 V = v(p2d)*v(sel)
BDNX dnx 0 V = v(p2d)*(1 - v(sel))
VZERO zero 0 0
XCORE vdda 0 vrefp vrefn vcm inp inn en speed p1d p1ed p2d stbd
+ zero dpx dpx dpx dpx zero dpx zero zero p2d p2d dnx dnx dnx dnx p2d dnx p2d p2d zero
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 adc_core
.include $ROOT/spice/adc_core.spice
.save v(xcore.vop) v(xcore.von) v(q0) v(q8) i(vdd)
.tran 1n {3*tconv} 0 {tick/20}
.meas tran v1 FIND v(xcore.vop,xcore.von) AT={tconv + 15.4*tick}
.meas tran v2 FIND v(xcore.vop,xcore.von) AT={2*tconv + 15.4*tick}
.meas tran gain PARAM='(v1 - v2)/(94*lsb)'
.meas tran t0 PARAM='2*tconv + 7.5*tick'
.meas tran t1 PARAM='2*tconv + 15.4*tick'
.meas tran idd AVG i(vdd) FROM={tconv} TO={3*tconv}
.meas tran p_vdda_uw PARAM='-1e6*idd*vdd'
.control
set wr_singlescale
run
* settling: the last time point in conversion 2's amplification where VOP - VON is outside 0.5 % of v2
let vod = v(xcore.vop) - v(xcore.von)
let out = (time > t0) * (time < t1) * (abs(vod - v2) > 0.005*abs(v2))
let tlast = vecmax(out * time)
let settle = 1e9*(tlast - t0)
echo "settle_ns = $&settle"
.endc
.end
