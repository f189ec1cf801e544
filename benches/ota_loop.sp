ota_loop: differential and CMFB loop gains of ip_ota in the residue amplifier, amplification phase

* The residue amplifier in phase 2: the split array with its reference switches at D = 512, the
* autozero and Cf switches, 20 fF of output wire and nine comparators in phase 2 (Cc and floating
* gates on VOP and VON). Nodes with no DC path in phase 2 (summing nodes, LSB nodes, comparator
* gates) get 1 GOhm to VCM, which the loops do not see above ~10 kHz.
.subckt residue_net vdda vddc vss vcm vrefp vrefn sp sn vop von p1 p1b p1e p1eb p2 p2b stb
XAZ vdda vss vcm sp sn lp ln vop von fp fn p1 p1b p1e p1eb p2 p2b ip_azsw
XDAC sp sn lp ln fp fn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vss ip_dac
XSW0 vdda vss vcm vcm vrefp vrefn p1 p1b vss p2 bp0 bn0 ip_dacsw
XSW1 vdda vss vcm vcm vrefp vrefn p1 p1b vss p2 bp1 bn1 ip_dacsw
XSW2 vdda vss vcm vcm vrefp vrefn p1 p1b vss p2 bp2 bn2 ip_dacsw
XSW3 vdda vss vcm vcm vrefp vrefn p1 p1b vss p2 bp3 bn3 ip_dacsw
XSW4 vdda vss vcm vcm vrefp vrefn p1 p1b vss p2 bp4 bn4 ip_dacsw
XSW5 vdda vss vcm vcm vrefp vrefn p1 p1b vss p2 bp5 bn5 ip_dacsw
XSW6 vdda vss vcm vcm vrefp vrefn p1 p1b vss p2 bp6 bn6 ip_dacsw
XSW7 vdda vss vcm vcm vrefp vrefn p1 p1b vss p2 bp7 bn7 ip_dacsw
XSW8 vdda vss vcm vcm vrefp vrefn p1 p1b vss p2 bp8 bn8 ip_dacsw
XSW9 vdda vss vcm vcm vrefp vrefn p1 p1b p2 vss bp9 bn9 ip_dacsw
XWOP vop vss cparasitic c=20f
XWON von vss cparasitic c=20f
XC0 vddc vss vcm vop von vcm vcm p1 p1b p1e p1eb p2 p2b stb q0 ip_cmp
XC1 vddc vss vcm vop von vcm vcm p1 p1b p1e p1eb p2 p2b stb q1 ip_cmp
XC2 vddc vss vcm vop von vcm vcm p1 p1b p1e p1eb p2 p2b stb q2 ip_cmp
XC3 vddc vss vcm vop von vcm vcm p1 p1b p1e p1eb p2 p2b stb q3 ip_cmp
XC4 vddc vss vcm vop von vcm vcm p1 p1b p1e p1eb p2 p2b stb q4 ip_cmp
XC5 vddc vss vcm vop von vcm vcm p1 p1b p1e p1eb p2 p2b stb q5 ip_cmp
XC6 vddc vss vcm vop von vcm vcm p1 p1b p1e p1eb p2 p2b stb q6 ip_cmp
XC7 vddc vss vcm vop von vcm vcm p1 p1b p1e p1eb p2 p2b stb q7 ip_cmp
XC8 vddc vss vcm vop von vcm vcm p1 p1b p1e p1eb p2 p2b stb q8 ip_cmp
RSP sp vcm 1G
RSN sn vcm 1G
RLP lp vcm 1G
RLN ln vcm 1G
RG0P xc0.gp vcm 1G
RG0N xc0.gn vcm 1G
RG1P xc1.gp vcm 1G
RG1N xc1.gn vcm 1G
RG2P xc2.gp vcm 1G
RG2N xc2.gn vcm 1G
RG3P xc3.gp vcm 1G
RG3N xc3.gn vcm 1G
RG4P xc4.gp vcm 1G
RG4N xc4.gn vcm 1G
RG5P xc5.gp vcm 1G
RG5N xc5.gn vcm 1G
RG6P xc6.gp vcm 1G
RG6N xc6.gn vcm 1G
RG7P xc7.gp vcm 1G
RG7N xc7.gn vcm 1G
RG8P xc8.gp vcm 1G
RG8N xc8.gn vcm 1G
.ends residue_net

* ---- supplies, board references, pins and phase 2 levels
VDD1 vdda1 0 {vdd}
VDD2 vdda2 0 {vdd}
VDDC vddc 0 {vdd}
VRP vrefp 0 0.8
VRN vrefn 0 0.4
VCMS vcm 0 0.6
VEN en 0 {vdd}
VSP spd 0 {speed*vdd}
VRST rstn 0 {vdd}
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP1E p1e 0 0
VP1EB p1eb 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0
VSTB stb 0 0

* ---- copy 1: differential loop, broken at the OTA inputs
* Voltage run: oin1 - snn1 = 0.5, oip1 - snp1 = -0.5. Current run: 0.5 and -0.5 A into oin1, oip1.
XB1 vdda1 0 en spd ibn1 icn1 ibp1 icp1 ip_bias
XO1 vdda1 0 oip1 oin1 vop1 von1 vcm p1 p1b p2 p2b ibn1 icn1 ibp1 icp1 rstn ip_ota
XR1 vdda1 vddc 0 vcm vrefp vrefn snn1 snp1 vop1 von1 p1 p1b p1e p1eb p2 p2b stb residue_net
VIJN1 oin1 snn1 DC 0 AC 0.5
VIJP1 oip1 snp1 DC 0 AC 0.5 180
IIJN1 0 oin1 DC 0 AC 0
IIJP1 0 oip1 DC 0 AC 0
* The SC CMFB's stored charge as a DC condition (C1 holds VCM - VBN): CMC = VBN + VOCM - VCM, from
* a B source behind a 1 F filter and 100 MOhm, an ac ground far below the loops' crossover.
BSV1 sv1 0 V = v(ibn1) + 0.5*(v(vop1) + v(von1)) - v(vcm)
RSV1 sv1 sf1 1k
CSV1 sf1 0 1
RSC1 sf1 xo1.cmc 100Meg

* ---- copy 2: CMFB loop, broken at CMC between the CMFB's capacitors (a) and the sinks' gates (b)
* Voltage run: cmcb2 - cmca2 = 1. Current run: 1 A into cmcb2.
XB2 vdda2 0 en spd ibn2 icn2 ibp2 icp2 ip_bias
XOC2 vdda2 0 oip2 oin2 vop2 von2 cmcb2 ibn2 icn2 ibp2 icp2 ip_ota_core
XCF2 vdda2 0 vop2 von2 vcm cmca2 ibn2 p1 p1b p2 p2b rstn ip_ota_cmfb
XR2 vdda2 vddc 0 vcm vrefp vrefn oin2 oip2 vop2 von2 p1 p1b p1e p1eb p2 p2b stb residue_net
VIJC2 cmcb2 cmca2 DC 0 AC 1
IIJC2 0 cmcb2 DC 0 AC 0
BSV2 sv2 0 V = v(ibn2) + 0.5*(v(vop2) + v(von2)) - v(vcm)
RSV2 sv2 sf2 1k
CSV2 sf2 0 1
RSC2 sf2 cmca2 100Meg

* ---- copy 3: the output held at +-380 mV, the overrange comparators' range, by a DC loop on the
* inputs, CMC as the CMFB holds it; for the NMOS cascodes' and sinks' VDS against VDSsat
VDD3 vdda3 0 {vdd}
XB3 vdda3 0 en spd ibn3 icn3 ibp3 icp3 ip_bias
XOC3 vdda3 0 oip3 oin3 vop3 von3 cmc3 ibn3 icn3 ibp3 icp3 ip_ota_core
BCM3 cmc3 0 V = v(ibn3) + 0.5*(v(vop3) + v(von3)) - v(vcm)
VOD3 vod3 0 0.38
BVD3 vd3 0 V = 0.02*tanh(10*(v(vod3) - v(vop3) + v(von3))/0.02)
BIP3 oip3 0 V = 0.6 + 0.5*v(vd3)
BIN3 oin3 0 V = 0.6 - 0.5*v(vd3)

.control
op
let p_uw = -1e6*i(vdd1)*v(vdda1)
let vocm = 0.5*(v(vop1) + v(von1))
echo "p_uw = $&p_uw"
echo "vocm = $&vocm"

* ac1: voltage runs; ac2: current runs
ac dec 50 100 1g
alter @vijn1[acmag] = 0
alter @vijp1[acmag] = 0
alter @vijc2[acmag] = 0
alter @iijn1[acmag] = 0.5
alter @iijp1[acmag] = 0.5
alter @iijp1[acphase] = 180
alter @iijc2[acmag] = 1
ac dec 50 100 1g

* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(return)/v(forward),
* Ti = -i(return)/i(forward)
let tv = -(ac1.v(snn1) - ac1.v(snp1)) / (ac1.v(oin1) - ac1.v(oip1))
let iret = -(ac2.i(vijn1) - ac2.i(vijp1))
let ti = -iret / (iret + 1)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let adm_db = db((ac1.v(vop1) - ac1.v(von1)) / (ac1.v(oin1) - ac1.v(oip1)))
let tvc = -ac1.v(cmca2) / ac1.v(cmcb2)
let iretc = -ac2.i(vijc2)
let tic = -iretc / (iretc + 1)
let tcm = (tvc*tic - 1) / (tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)

* margins at the first and last 0 dB crossings; a loop that never crosses 0 dB prints no margin
meas ac fdm1 when tdm_db=0 fall=1
meas ac fdm2 when tdm_db=0 fall=last
meas ac fcm1 when tcm_db=0 fall=1
meas ac fcm2 when tcm_db=0 fall=last
meas ac phdm1 find tdm_ph at=fdm1
meas ac phdm2 find tdm_ph at=fdm2
meas ac phcm1 find tcm_ph at=fcm1
meas ac phcm2 find tcm_ph at=fcm2
let okdm = 0
let okcm = 0
let okdm = (fdm1 gt 0)*(fdm2 gt 0)
let okcm = (fcm1 gt 0)*(fcm2 gt 0)
if okdm eq 1
  let pm_deg = 180 + (phdm1 lt phdm2)*phdm1 + (phdm1 ge phdm2)*phdm2
  let ugf_mhz = fdm2/1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
end
if okcm eq 1
  let cm_pm_deg = 180 + (phcm1 lt phcm2)*phcm1 + (phcm1 ge phcm2)*phcm2
  let cm_ugf_mhz = fcm2/1e6
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "cm_ugf_mhz = $&cm_ugf_mhz"
end

* OTA dc gain and its unity-gain frequency with this load; peak loop gains (the 1 GOhm and 100 MOhm
* DC paths pull both loops down below ~10 kHz)
meas ac gain_db find adm_db at=100
meas ac fota when adm_db=0 fall=1
let ota_ugf_mhz = fota/1e6
let loop_peak_db = vecmax(tdm_db)
let cm_loop_peak_db = vecmax(tcm_db)
echo "gain_db = $&gain_db"
echo "ota_ugf_mhz = $&ota_ugf_mhz"
echo "loop_peak_db = $&loop_peak_db"
echo "cm_loop_peak_db = $&cm_loop_peak_db"

* VDS less VDSsat of the worse NMOS cascode and the worse sink, at +380 and -380 mV out
setplot op1
let od3 = v(vop3) - v(von3)
let m7 = @n.xoc3.xm7.nsg13_lv_nmos[vds] - @n.xoc3.xm7.nsg13_lv_nmos[vdss]
let m8 = @n.xoc3.xm8.nsg13_lv_nmos[vds] - @n.xoc3.xm8.nsg13_lv_nmos[vdss]
let m9 = @n.xoc3.xm9.nsg13_lv_nmos[vds] - @n.xoc3.xm9.nsg13_lv_nmos[vdss]
let m10 = @n.xoc3.xm10.nsg13_lv_nmos[vds] - @n.xoc3.xm10.nsg13_lv_nmos[vdss]
let cas_mv = 1e3*((m7 lt m8)*m7 + (m7 ge m8)*m8)
let sink_mv = 1e3*((m9 lt m10)*m9 + (m9 ge m10)*m10)
echo "vod_pos = $&od3"
echo "cas_margin_pos_mv = $&cas_mv"
echo "sink_margin_pos_mv = $&sink_mv"
alter @vod3[dc] = -0.38
op
let od3 = v(vop3) - v(von3)
let m7 = @n.xoc3.xm7.nsg13_lv_nmos[vds] - @n.xoc3.xm7.nsg13_lv_nmos[vdss]
let m8 = @n.xoc3.xm8.nsg13_lv_nmos[vds] - @n.xoc3.xm8.nsg13_lv_nmos[vdss]
let m9 = @n.xoc3.xm9.nsg13_lv_nmos[vds] - @n.xoc3.xm9.nsg13_lv_nmos[vdss]
let m10 = @n.xoc3.xm10.nsg13_lv_nmos[vds] - @n.xoc3.xm10.nsg13_lv_nmos[vdss]
let cas_mv = 1e3*((m7 lt m8)*m7 + (m7 ge m8)*m8)
let sink_mv = 1e3*((m9 lt m10)*m9 + (m9 ge m10)*m10)
echo "vod_neg = $&od3"
echo "cas_margin_neg_mv = $&cas_mv"
echo "sink_margin_neg_mv = $&sink_mv"
.endc
.end
