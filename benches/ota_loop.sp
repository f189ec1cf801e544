ota_loop: differential and CMFB loop gains of ip_ota in the residue amplifier (phase 2)
* Two copies of the residue amplifier in amplification (P2 high, P1 low), each with its own ip_bias
* (EN high, SPEED = speed), per side Cs = 32 Cu from the DAC plate (held at VCM, as the reference
* switches hold it in phase 2) to the summing node, Cf = 4 Cu from the summing node to the output,
* 10 fF of wiring on each output, and nine ip_cmp in phase 2 (P2 high, P1/P1E low, STB low) on the
* outputs, so their Cc and floating gates hang on VOP/VON as in the converter.
*  copy 1 (whole ip_ota): the differential loop, broken at the OTA inputs (Tian / Middlebrook:
*   series voltage injection, then shunt current injection, antisymmetric on the two sides);
*  copy 2 (ip_ota_core + ip_ota_cmfb): the CMFB loop, broken at CMC between the CMFB's capacitors
*   (side a) and the CMFB sinks' gates (side b).
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(a)/v(b) (voltage run), Ti = -i(out of a)/i(into b)
* (current run).
* Operating point (bench only, open above ~10 kHz, so the loops at their crossover are untouched):
*  - summing nodes: 1 GOhm to VCM (in the converter the autozero switches set them in phase 1);
*  - CMC: the SC CMFB's stored charge as a DC condition, CMC = VBN + VOCM - VCM (C1 holds the
*    VCM - VBN that C2 brings in each phase 1), written by a B source behind a 1 F filter (ac
*    ground) and 100 MOhm;
*  - comparator gates (floating in phase 2): 1 GOhm to VCM each.
* Figures: pm_deg, cm_pm_deg, ugf_mhz (differential loop crossover), cm_ugf_mhz, gain_db (OTA
* differential dc gain, vout / vin at the OTA pins at 100 Hz), ota_ugf_mhz (that gain's 0 dB
* frequency with this load), p_uw (OTA + ip_bias from VDDA at the operating point, copy 1).

.param cu_w = 2.6u
VDD1 vdda1 0 {vdd}
VDD2 vdda2 0 {vdd}
VDDC vddc 0 {vdd}
VSS vssa 0 0
VCMS vcm 0 0.6
VEN en 0 {vdd}
VSP spd 0 {speed*vdd}
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0
VSTB stb 0 0

* ======== copy 1: differential loop
XB1 vdda1 vssa en spd ibn1 icn1 ibp1 icp1 ip_bias
XO1 vdda1 vssa oip1 oin1 vop1 von1 vcm p1 p1b p2 p2b ibn1 icn1 ibp1 icp1 ip_ota
* feedback network: VIN's summing node (snn1) to VOP by Cf
XCSN1 snn1 vcm cap_cmim w=14.7u l=14.7u
XCSP1 snp1 vcm cap_cmim w=14.7u l=14.7u
XCFN1 snn1 vop1 cap_cmim w=5.2u l=5.2u
XCFP1 snp1 von1 cap_cmim w=5.2u l=5.2u
XWP1 vop1 vssa cparasitic c=10f
XWN1 von1 vssa cparasitic c=10f
RSN1 snn1 vcm 1G
RSP1 snp1 vcm 1G
* break: oin1 - snn1 = +0.5, oip1 - snp1 = -0.5 (voltage run); 0.5 / -0.5 A into oin1 / oip1 (current run)
VIJN1 oin1 snn1 DC 0 AC 0.5
VIJP1 oip1 snp1 DC 0 AC 0.5 180
IIJN1 0 oin1 DC 0 AC 0
IIJP1 0 oip1 DC 0 AC 0
* CMC of the whole ip_ota: DC condition only
BSV1 sv1 0 V = v(ibn1) + 0.5*(v(vop1) + v(von1)) - v(vcm)
RSV1 sv1 sf1 1k
CSV1 sf1 0 1
RSC1 sf1 xo1.cmc 100Meg

* ======== copy 2: CMFB loop
XB2 vdda2 vssa en spd ibn2 icn2 ibp2 icp2 ip_bias
XOC2 vdda2 vssa snp2 snn2 vop2 von2 cmcb2 ibn2 icn2 ibp2 icp2 ip_ota_core
XCF2 vdda2 vssa vop2 von2 vcm cmca2 ibn2 p1 p1b p2 p2b ip_ota_cmfb
XCSN2 snn2 vcm cap_cmim w=14.7u l=14.7u
XCSP2 snp2 vcm cap_cmim w=14.7u l=14.7u
XCFN2 snn2 vop2 cap_cmim w=5.2u l=5.2u
XCFP2 snp2 von2 cap_cmim w=5.2u l=5.2u
XWP2 vop2 vssa cparasitic c=10f
XWN2 von2 vssa cparasitic c=10f
RSN2 snn2 vcm 1G
RSP2 snp2 vcm 1G
* break at CMC: cmcb2 - cmca2 (voltage run), current into cmcb2 (current run)
VIJC2 cmcb2 cmca2 DC 0 AC 1
IIJC2 0 cmcb2 DC 0 AC 0
BSV2 sv2 0 V = v(ibn2) + 0.5*(v(vop2) + v(von2)) - v(vcm)
RSV2 sv2 sf2 1k
CSV2 sf2 0 1
RSC2 sf2 cmca2 100Meg

* ======== loads: nine ip_cmp a copy, in phase 2 (taps at VCM: their switches are open)
XC11 vddc vssa vcm vop1 von1 vcm vcm p1 p1b p1e p1eb p2 p2b stb q11 ip_cmp
RGP11 xc11.gp vcm 1G
RGN11 xc11.gn vcm 1G
XC12 vddc vssa vcm vop1 von1 vcm vcm p1 p1b p1e p1eb p2 p2b stb q12 ip_cmp
RGP12 xc12.gp vcm 1G
RGN12 xc12.gn vcm 1G
XC13 vddc vssa vcm vop1 von1 vcm vcm p1 p1b p1e p1eb p2 p2b stb q13 ip_cmp
RGP13 xc13.gp vcm 1G
RGN13 xc13.gn vcm 1G
XC14 vddc vssa vcm vop1 von1 vcm vcm p1 p1b p1e p1eb p2 p2b stb q14 ip_cmp
RGP14 xc14.gp vcm 1G
RGN14 xc14.gn vcm 1G
XC15 vddc vssa vcm vop1 von1 vcm vcm p1 p1b p1e p1eb p2 p2b stb q15 ip_cmp
RGP15 xc15.gp vcm 1G
RGN15 xc15.gn vcm 1G
XC16 vddc vssa vcm vop1 von1 vcm vcm p1 p1b p1e p1eb p2 p2b stb q16 ip_cmp
RGP16 xc16.gp vcm 1G
RGN16 xc16.gn vcm 1G
XC17 vddc vssa vcm vop1 von1 vcm vcm p1 p1b p1e p1eb p2 p2b stb q17 ip_cmp
RGP17 xc17.gp vcm 1G
RGN17 xc17.gn vcm 1G
XC18 vddc vssa vcm vop1 von1 vcm vcm p1 p1b p1e p1eb p2 p2b stb q18 ip_cmp
RGP18 xc18.gp vcm 1G
RGN18 xc18.gn vcm 1G
XC19 vddc vssa vcm vop1 von1 vcm vcm p1 p1b p1e p1eb p2 p2b stb q19 ip_cmp
RGP19 xc19.gp vcm 1G
RGN19 xc19.gn vcm 1G
XC21 vddc vssa vcm vop2 von2 vcm vcm p1 p1b p1e p1eb p2 p2b stb q21 ip_cmp
RGP21 xc21.gp vcm 1G
RGN21 xc21.gn vcm 1G
XC22 vddc vssa vcm vop2 von2 vcm vcm p1 p1b p1e p1eb p2 p2b stb q22 ip_cmp
RGP22 xc22.gp vcm 1G
RGN22 xc22.gn vcm 1G
XC23 vddc vssa vcm vop2 von2 vcm vcm p1 p1b p1e p1eb p2 p2b stb q23 ip_cmp
RGP23 xc23.gp vcm 1G
RGN23 xc23.gn vcm 1G
XC24 vddc vssa vcm vop2 von2 vcm vcm p1 p1b p1e p1eb p2 p2b stb q24 ip_cmp
RGP24 xc24.gp vcm 1G
RGN24 xc24.gn vcm 1G
XC25 vddc vssa vcm vop2 von2 vcm vcm p1 p1b p1e p1eb p2 p2b stb q25 ip_cmp
RGP25 xc25.gp vcm 1G
RGN25 xc25.gn vcm 1G
XC26 vddc vssa vcm vop2 von2 vcm vcm p1 p1b p1e p1eb p2 p2b stb q26 ip_cmp
RGP26 xc26.gp vcm 1G
RGN26 xc26.gn vcm 1G
XC27 vddc vssa vcm vop2 von2 vcm vcm p1 p1b p1e p1eb p2 p2b stb q27 ip_cmp
RGP27 xc27.gp vcm 1G
RGN27 xc27.gn vcm 1G
XC28 vddc vssa vcm vop2 von2 vcm vcm p1 p1b p1e p1eb p2 p2b stb q28 ip_cmp
RGP28 xc28.gp vcm 1G
RGN28 xc28.gn vcm 1G
XC29 vddc vssa vcm vop2 von2 vcm vcm p1 p1b p1e p1eb p2 p2b stb q29 ip_cmp
RGP29 xc29.gp vcm 1G
RGN29 xc29.gn vcm 1G
VP1E p1e 0 0
VP1EB p1eb 0 {vdd}

.control
op
let p1w = -i(vdd1)*v(vdda1)*1e6
echo "p_uw = $&p1w"
ac dec 50 100 1g
alter @vijn1[acmag] = 0
alter @vijp1[acmag] = 0
alter @vijc2[acmag] = 0
alter @iijn1[acmag] = 0.5
alter @iijp1[acmag] = 0.5
alter @iijp1[acphase] = 180
alter @iijc2[acmag] = 1
ac dec 50 100 1g
* ---- differential loop (ac1: voltage run, ac2: current run)
let tv = -(ac1.v(snn1) - ac1.v(snp1)) / (ac1.v(oin1) - ac1.v(oip1))
let iret = -(ac2.i(vijn1) - ac2.i(vijp1))
let ti = -iret / (iret + 1)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let adm = (ac1.v(vop1) - ac1.v(von1)) / (ac1.v(oin1) - ac1.v(oip1))
let adm_db = db(adm)
* ---- CMFB loop
let tvc = -ac1.v(cmca2) / ac1.v(cmcb2)
let iretc = -ac2.i(vijc2)
let tic = -iretc / (iretc + 1)
let tcm = (tvc*tic - 1) / (tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fdm when tdm_db=0 fall=1
meas ac phdm find tdm_ph at=fdm
meas ac fcm when tcm_db=0 fall=1
meas ac phcm find tcm_ph at=fcm
meas ac gdc find adm_db at=100
meas ac fota when adm_db=0 fall=1
meas ac tdc find tdm_db at=100
meas ac tcdc find tcm_db at=100
let pm = 180 + phdm
let cpm = 180 + phcm
let ugf = fdm/1e6
let cugf = fcm/1e6
let ougf = fota/1e6
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cpm"
echo "ugf_mhz = $&ugf"
echo "cm_ugf_mhz = $&cugf"
echo "gain_db = $&gdc"
echo "ota_ugf_mhz = $&ougf"
echo "loop_gain_db = $&tdc"
echo "cm_loop_gain_db = $&tcdc"
.endc
.end
