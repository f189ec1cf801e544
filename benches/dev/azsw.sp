azsw: ip_azsw on-resistance, autozero settling and summing-node injection
* DC (op): on-resistance of SP-OP and LN-SN (P1E), FP-VCM (P1) at 0.6 V and FP-OP (P2) at
* 0.4 / 0.6 / 0.8 V, 1 mV across each.
* Transient, fast mode: the residue amplifier's environment in stand-ins, since the OTA is another
* block: each half of the OTA is a transconductance of 150 uS from its summing node into its output
* (1 MOhm, 100 fF for the flash and wire), with a 5 mV input offset split +-2.5 mV; each summing node
* carries the MSB array (340 fF from SP to a bottom-plate source), Cf = 42.5 fF (gain 8) to FP and a
* 10 fF bridge to LP, which carries 170 fF. Phases from three real ip_pbuf (bridge-like drive).
* The bottom-plate sources step by +-25 mV in P2 (a residue of 50 mV differential): the outputs
* move by -+200 mV, so the next autozero starts 0.2 V away from its end point.
* Figures: ron_*_kohm; taz_ns (from P1E at 50 % until SP stays within 0.1 mV of its end value,
* conv 1); az_off_mv (SP - SN at the end of autozero, should be the OTA's 5 mV offset);
* inj_sp_mv, inj_sn_mv, inj_diff_mv (summing-node step when P1E falls).
.param tick = 62.5n
.param tconv = {16*tick}
VDD vdda 0 {vdd}
VDC vdc 0 {vdd}
VCMS vcm 0 0.6

* ---- DC on-resistance cells
VS6 s6 0 0.6
VS61 s61 0 0.601
VS4 s4 0 0.4
VS41 s41 0 0.401
VS8 s8 0 0.8
VS81 s81 0 0.801
* P1E on: SP(0.601)-OP(0.6) and LN(0.601)-SN(0.6); LP = SP, ON = SN: no other current
VSA spa 0 0.601
VLA lna 0 0.601
XRA vdc 0 vcm spa s6 spa lna s6 s6 s6 s6 0 vdc vdc 0 0 vdc ip_azsw
* P1 on: FP(0.601)-VCM(0.6)
VFB fpb 0 0.601
XRB vdc 0 vcm s6 s6 s6 s6 s6 s6 fpb s6 vdc 0 0 vdc 0 vdc ip_azsw
* P2 on: FP(v + 1 mV)-OP(v); VCM at v too so that the off P1 switch carries nothing
VF4 fp4 0 0.401
VF6 fp6 0 0.601
VF8 fp8 0 0.801
XR4 vdc 0 s4 s4 s4 s4 s4 s4 s4 fp4 s4 0 vdc 0 vdc vdc 0 ip_azsw
XR6 vdc 0 s6 s6 s6 s6 s6 s6 s6 fp6 s6 0 vdc 0 vdc vdc 0 ip_azsw
XR8 vdc 0 s8 s8 s8 s8 s8 s8 s8 fp8 s8 0 vdc 0 vdc vdc 0 ip_azsw

* ---- transient
VA1  a1i  0 PULSE(0 {vddd} 0 0.3n 0.3n {7*tick} {tconv})
VA1E a1ei 0 PULSE(0 {vddd} {0.5*tick} 0.3n 0.3n {6*tick} {tconv})
VA2  a2i  0 PULSE(0 {vddd} {7.5*tick} 0.3n 0.3n {8*tick} {tconv})
RA1  a1i  a1  1k
RA1E a1ei a1e 1k
RA2  a2i  a2  1k
XB1  vdc 0 a1 vdc p1  p1b  ip_pbuf
XB1E vdc 0 a1e vdc p1e p1eb ip_pbuf
XB2  vdc 0 a2 vdc p2  p2b  ip_pbuf
CL1 p1 0 150f
CL1B p1b 0 150f
CL1E p1e 0 150f
CL1EB p1eb 0 150f
CL2 p2 0 150f
CL2B p2b 0 150f
XDUT vdda 0 vcm sp sn lp ln op on fp fn p1 p1b p1e p1eb p2 p2b ip_azsw
* OTA stand-in (bench only): i(op) = 150 uS x (0.6025 - v(sp)), i(on) = 150 uS x (0.5975 - v(sn))
VXP xp 0 0.6025
VXN xn 0 0.5975
GOP 0 op xp sp 150u
GON 0 on xn sn 150u
ROP op vcm 1MEG
RON on vcm 1MEG
COP op 0 100f
CON on 0 100f
* array: MSB bottom plates stepped in P2 (residue 50 mV differential), LSB array on LP/LN
VBP bpi 0 PULSE(0.6 0.625 {7.5*tick} 0.3n 0.3n {8*tick} {tconv})
VBN bni 0 PULSE(0.6 0.575 {7.5*tick} 0.3n 0.3n {8*tick} {tconv})
CSP sp bpi 340f
CSN sn bni 340f
CFP sp fp 42.5f
CFN sn fn 42.5f
CBRP sp lp 10f
CBRN sn ln 10f
CLP lp 0 170f
CLN ln 0 170f

.csparam vdh = {vdd/2}
.control
op
let ron_az_kohm = 1e-3/abs(i(vsa))/1e3
let ron_lsb_kohm = 1e-3/abs(i(vla))/1e3
let ron_fcm_kohm = 1e-3/abs(i(vfb))/1e3
let ron_fb04_kohm = 1e-3/abs(i(vf4))/1e3
let ron_fb06_kohm = 1e-3/abs(i(vf6))/1e3
let ron_fb08_kohm = 1e-3/abs(i(vf8))/1e3
echo "ron_az_kohm = $&ron_az_kohm"
echo "ron_lsb_kohm = $&ron_lsb_kohm"
echo "ron_fcm_kohm = $&ron_fcm_kohm"
echo "ron_fb04_kohm = $&ron_fb04_kohm"
echo "ron_fb06_kohm = $&ron_fb06_kohm"
echo "ron_fb08_kohm = $&ron_fb08_kohm"
tran 20p 2100n
* output before the autozero of conv 1 (end of P2 of conv 0)
meas tran vop_p2 FIND v(op) AT=960n
meas tran von_p2 FIND v(on) AT=960n
let out_p2_mv = 1e3*(vop_p2 - von_p2)
* autozero of conv 1: P1E rises at 1031.25 ns, falls at 1406.25 ns
meas tran tpe WHEN v(p1e)=$&vdh RISE=2
meas tran spfin FIND v(sp) AT=1400n
meas tran snfin FIND v(sn) AT=1400n
let esp = abs(v(sp) - spfin)
meas tran tzs WHEN esp=1e-4 FALL=LAST FROM=1000n TO=1400n
let taz_ns = 1e9*(tzs - tpe)
let az_off_mv = 1e3*(spfin - snfin)
* injection when P1E falls (1406 ns): summing nodes at 1425 ns (P1 still high until 1437.5 ns)
meas tran spa FIND v(sp) AT=1425n
meas tran sna FIND v(sn) AT=1425n
let inj_sp_mv = 1e3*(spa - spfin)
let inj_sn_mv = 1e3*(sna - snfin)
let inj_diff_mv = inj_sp_mv - inj_sn_mv
echo "out_p2_mv = $&out_p2_mv"
echo "taz_ns = $&taz_ns"
echo "az_off_mv = $&az_off_mv"
echo "inj_sp_mv = $&inj_sp_mv"
echo "inj_sn_mv = $&inj_sn_mv"
echo "inj_diff_mv = $&inj_diff_mv"
.endc
.end
