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

* ---- phases and D lines as the logic drives them, 0.3 ns edges through 1 kOhm
* Conversions 3 and 4, the two measured, are ext longer, all of it in phase 2 before the strobe, so
* that the output at their strobe is the settled output. Conversions 1 and 2 have the conversion's
* own timing and set the nominal strobe at tick 14.5. Piecewise-linear sources keep every ramp end a
* breakpoint (Design failures, 'Timestep too small at a PULSE edge').
.param ext = {8*tick}
.param c1 = {tconv}
.param c2 = {2*tconv}
.param c3 = {3*tconv}
.param c4 = {4*tconv + ext}
.param c5 = {5*tconv + 2*ext}
* P1ND and P1END are active low
VP1 p1s 0 PWL(0 0 {c1+7*tick} 0 {c1+7*tick+tr} {vddd} {c2} {vddd} {c2+tr} 0
+ {c2+7*tick} 0 {c2+7*tick+tr} {vddd} {c3} {vddd} {c3+tr} 0
+ {c3+7*tick} 0 {c3+7*tick+tr} {vddd} {c4} {vddd} {c4+tr} 0
+ {c4+7*tick} 0 {c4+7*tick+tr} {vddd})
VP1E p1es 0 PWL(0 0 {c1+6.5*tick} 0 {c1+6.5*tick+tr} {vddd} {c2+0.5*tick} {vddd} {c2+0.5*tick+tr} 0
+ {c2+6.5*tick} 0 {c2+6.5*tick+tr} {vddd} {c3+0.5*tick} {vddd} {c3+0.5*tick+tr} 0
+ {c3+6.5*tick} 0 {c3+6.5*tick+tr} {vddd} {c4+0.5*tick} {vddd} {c4+0.5*tick+tr} 0
+ {c4+6.5*tick} 0 {c4+6.5*tick+tr} {vddd})
VP2 p2s 0 PWL(0 0 {c1+7.5*tick} 0 {c1+7.5*tick+tr} {vddd} {c2-0.5*tick} {vddd} {c2-0.5*tick+tr} 0
+ {c2+7.5*tick} 0 {c2+7.5*tick+tr} {vddd} {c3-0.5*tick} {vddd} {c3-0.5*tick+tr} 0
+ {c3+7.5*tick} 0 {c3+7.5*tick+tr} {vddd} {c4-0.5*tick} {vddd} {c4-0.5*tick+tr} 0
+ {c4+7.5*tick} 0 {c4+7.5*tick+tr} {vddd} {c5-0.5*tick} {vddd} {c5-0.5*tick+tr} 0)
VSTB stbs 0 PWL(0 0 {c2-1.5*tick} 0 {c2-1.5*tick+tr} {vddd} {c2-tick} {vddd} {c2-tick+tr} 0
+ {c3-1.5*tick} 0 {c3-1.5*tick+tr} {vddd} {c3-tick} {vddd} {c3-tick+tr} 0
+ {c4-1.5*tick} 0 {c4-1.5*tick+tr} {vddd} {c4-tick} {vddd} {c4-tick+tr} 0
+ {c5-1.5*tick} 0 {c5-1.5*tick+tr} {vddd} {c5-tick} {vddd} {c5-tick+tr} 0)
RP1 p1s p1nd 1k
RP1E p1es p1end 1k
RP2 p2s p2d 1k
RSTB stbs stbd 1k
* D = 929, 1023, 929, 1023 in conversions 1..4: residues +47, -47, +47, -47 LSB, the largest in
* range (RESIDUES_LSB in benches/residue_post.py). The logic gates D with P2. Bits 1-4 and 6 are
* set in conversions 2 and 4 (DPX) and clear in 1 and 3 (DNX); the others are set throughout.
* The input sits at the top of the range because the step is then largest: the OTA runs open
* loop from P1's fall to P2's rise, and the sampling switches' injection drives VOP - VON the
* other way first (at P2's rise, tt: -1.02 V at code 970, -0.24 V at 559; settling, fast: 268
* against 232 ns).
VDX dxs 0 PWL(0 0 {c2+7.5*tick} 0 {c2+7.5*tick+tr} {vddd} {c3-0.5*tick} {vddd} {c3-0.5*tick+tr} 0
+ {c4+7.5*tick} 0 {c4+7.5*tick+tr} {vddd} {c5-0.5*tick} {vddd} {c5-0.5*tick+tr} 0)
VDNX dnxs 0 PWL(0 0 {c1+7.5*tick} 0 {c1+7.5*tick+tr} {vddd} {c2-0.5*tick} {vddd} {c2-0.5*tick+tr} 0
+ {c3+7.5*tick} 0 {c3+7.5*tick+tr} {vddd} {c4-0.5*tick} {vddd} {c4-0.5*tick+tr} 0)
RDP0 p2s dp0 1k
RDP1 dxs dp1 1k
RDP2 dxs dp2 1k
RDP3 dxs dp3 1k
RDP4 dxs dp4 1k
RDP5 p2s dp5 1k
RDP6 dxs dp6 1k
RDP7 p2s dp7 1k
RDP8 p2s dp8 1k
RDP9 p2s dp9 1k
RDN1 dnxs dn1 1k
RDN2 dnxs dn2 1k
RDN3 dnxs dn3 1k
RDN4 dnxs dn4 1k
RDN6 dnxs dn6 1k
VZERO zero 0 0

XCORE vdda 0 vrefp vrefn vcm inp inn en speed rstn p1nd p1end p2d stbd
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9
+ zero dn1 dn2 dn3 dn4 zero dn6 zero zero zero
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 adc_core
.include $ROOT/spice/adc_core.spice

* gain and settle_ns from residue.txt: benches/residue_post.py
.save v(xcore.vop) v(xcore.von) v(p2d) v(stbd)
.tran 1n {c5} 0 {tick/20}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
rusage tranpoints trantime
wrdata residue.txt v(xcore.vop) v(xcore.von) v(p2d) v(stbd)
.endc
.end
