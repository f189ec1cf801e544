switches: ip_dacsw on-resistance, sampling and reference settling, charge injection
* DC (op): on-resistance of the input transmission gates at 0.4 / 0.6 / 0.8 V (P1 high, plate
* 1 mV above the input) and of the reference switches (DP high: BP <- VREFP PMOS, BN <- VREFN NMOS).
* Transient, fast mode (1 MS/s, tick 62.5 ns): the DUT bit and the rest of the array (a second cell)
* share INP/INN driven through 1 kOhm each; each cell's plates carry 170 fF a side (16 Cu; the two
* cells make up the ~340 fF array). P1/P1B come from a real ip_pbuf (bridge-like drive, extra
* 150 fF a phase for the other cells), DP/DN from bridge-like pulses (0.3 ns edges, 1 kOhm).
*   conv 0: sample INP = 0.8, INN = 0.4; P2 with DN: BP 0.8 -> VREFN (NMOS), BN 0.4 -> VREFP (PMOS)
*   conv 1: sample from there: BP 0.4 -> 0.8, BN 0.8 -> 0.4 (largest input step); P2 with DN
*   conv 2: sample INP = INN = 0.6 (mid-rail, highest Ron): plates 0.4 / 0.8 -> 0.6; P2 with DP
* Figures: ron_*_kohm; ts_in_ns (input settling to 0.5 LSB = 0.39 mV, from P1 at 50 %), ts_ref_ns
* (reference settling to 0.1 LSB = 0.08 mV, from DP/DN at 50 %), inj_*_mv (plate step when P1 falls,
* on 170 fF to ground), p_vdda_uw (cell VDDA, the ip_pbuf excluded) and p_ref_uw (the DUT's own
* VREFP and VREFN pins, the load on the board references) averaged over conv 1 and conv 2.
.param tick = 62.5n
.param tconv = {16*tick}
VDD vdda 0 {vdd}
VRP vrefp 0 0.8
VRN vrefn 0 0.4
VRPD vrefpd 0 0.8
VRND vrefnd 0 0.4
VDC vdc 0 {vdd}
VDDC vddc 0 {vdd}

* ---- DC on-resistance cells
VI4 i4 0 0.4
VI6 i6 0 0.6
VI8 i8 0 0.8
VB4 b4 0 0.401
VB6 b6 0 0.601
VB8 b8 0 0.801
XR4 vdc 0 i4 i4 vrefp vrefn vdc 0 0 0 b4 n4 ip_dacsw
XR6 vdc 0 i6 i6 vrefp vrefn vdc 0 0 0 b6 n6 ip_dacsw
XR8 vdc 0 i8 i8 vrefp vrefn vdc 0 0 0 b8 n8 ip_dacsw
VBRP brp 0 0.799
VBRN brn 0 0.401
XRR vdc 0 i6 i6 vrefp vrefn 0 vdc vdc 0 brp brn ip_dacsw

* ---- transient
VINP inpi 0 PWL(0 0.8 1500n 0.8 1500.3n 0.6)
VINN inni 0 PWL(0 0.4 1500n 0.4 1500.3n 0.6)
RINP inpi inp 1k
RINN inni inn 1k
VA1 p1a 0 PULSE(0 {vddd} 0 0.3n 0.3n {7*tick} {tconv})
RA1 p1a p1r 1k
XPB vddc 0 p1r vddc p1 p1b ip_pbuf
CP1 p1 0 150f
CP1B p1b 0 150f
VDN dni 0 PWL(0 0 468.6n 0 468.9n {vddd} 968.6n {vddd} 968.9n 0 1468.6n 0 1468.9n {vddd} 1968.6n {vddd} 1968.9n 0)
VDP dpi 0 PWL(0 0 2468.6n 0 2468.9n {vddd} 2968.6n {vddd} 2968.9n 0)
RDN dni dn 1k
RDP dpi dp 1k
VDDD vddm 0 {vdd}
XDUT vddm 0 inp inn vrefpd vrefnd p1 p1b dp dn bp bn ip_dacsw
CBP bp 0 170f
CBN bn 0 170f
XARR vdda 0 inp inn vrefp vrefn p1 p1b dp dn bp2 bn2 ip_dacsw
CBP2 bp2 0 170f
CBN2 bn2 0 170f

.csparam vdh = {vdd/2}
.csparam vdl = {vddd/2}
.control
op
let ron_in_04_kohm = 1e-3/abs(i(vb4))/1e3
let ron_in_06_kohm = 1e-3/abs(i(vb6))/1e3
let ron_in_08_kohm = 1e-3/abs(i(vb8))/1e3
let ron_refp_kohm = 1e-3/abs(i(vbrp))/1e3
let ron_refn_kohm = 1e-3/abs(i(vbrn))/1e3
echo "ron_in_04_kohm = $&ron_in_04_kohm"
echo "ron_in_06_kohm = $&ron_in_06_kohm"
echo "ron_in_08_kohm = $&ron_in_08_kohm"
echo "ron_refp_kohm = $&ron_refp_kohm"
echo "ron_refn_kohm = $&ron_refn_kohm"
tran 20p 3100n
* reference settling, conv 0 (DN rises at 468.75 ns)
meas tran tdn WHEN v(dn)=$&vdl RISE=1
meas tran tsn WHEN v(bp)=0.40008 FALL=1 FROM=468n
meas tran tsp WHEN v(bn)=0.79992 RISE=1 FROM=468n
let ts_refn_ns = 1e9*(tsn - tdn)
let ts_refp_ns = 1e9*(tsp - tdn)
* input settling, conv 1 (P1 rises at 1000 ns) and conv 2 (2000 ns)
meas tran tp1 WHEN v(p1)=$&vdh RISE=2
meas tran tp1c WHEN v(p1)=$&vdh RISE=3
meas tran tiu WHEN v(bp)=0.79961 RISE=1 FROM=1000n
meas tran tid WHEN v(bn)=0.40039 FALL=1 FROM=1000n
meas tran tmu WHEN v(bp)=0.59961 RISE=1 FROM=2000n
meas tran tmd WHEN v(bn)=0.60039 FALL=1 FROM=2000n
let ts_in_up_ns = 1e9*(tiu - tp1)
let ts_in_dn_ns = 1e9*(tid - tp1)
let ts_mid_up_ns = 1e9*(tmu - tp1c)
let ts_mid_dn_ns = 1e9*(tmd - tp1c)
* sampled value against the source at the end of P1 (tick 6.9 of conv 1 and conv 2)
meas tran vbp1 FIND v(bp) AT=1431n
meas tran vbn1 FIND v(bn) AT=1431n
meas tran vbp2 FIND v(bp) AT=2431n
meas tran vbn2 FIND v(bn) AT=2431n
let err_08_mv = 1e3*(vbp1 - 0.8)
let err_04_mv = 1e3*(vbn1 - 0.4)
let err_06_mv = 1e3*(vbp2 - 0.6)
* charge injection when P1 falls: plate at tick 7.3 against tick 6.9
meas tran vbp1b FIND v(bp) AT=1456n
meas tran vbn1b FIND v(bn) AT=1456n
meas tran vbp2b FIND v(bp) AT=2456n
meas tran vbn2b FIND v(bn) AT=2456n
let inj_p08_mv = 1e3*(vbp1b - vbp1)
let inj_n04_mv = 1e3*(vbn1b - vbn1)
let inj_p06_mv = 1e3*(vbp2b - vbp2)
let inj_n06_mv = 1e3*(vbn2b - vbn2)
let inj_diff06_mv = inj_p06_mv - inj_n06_mv
* power over conv 1 and conv 2
meas tran qm INTEG i(vddd) FROM=1000n TO=3000n
meas tran qrp INTEG i(vrpd) FROM=1000n TO=3000n
meas tran qrn INTEG i(vrnd) FROM=1000n TO=3000n
let p_vdda_uw = -1e6*qm*vdh*2/2u
let p_ref_uw = 1e6*(-qrp*0.8 - qrn*0.4)/2u
echo "ts_refn_ns = $&ts_refn_ns"
echo "ts_refp_ns = $&ts_refp_ns"
echo "ts_in_up_ns = $&ts_in_up_ns"
echo "ts_in_dn_ns = $&ts_in_dn_ns"
echo "ts_mid_up_ns = $&ts_mid_up_ns"
echo "ts_mid_dn_ns = $&ts_mid_dn_ns"
echo "err_08_mv = $&err_08_mv"
echo "err_04_mv = $&err_04_mv"
echo "err_06_mv = $&err_06_mv"
echo "inj_p08_mv = $&inj_p08_mv"
echo "inj_n04_mv = $&inj_n04_mv"
echo "inj_p06_mv = $&inj_p06_mv"
echo "inj_n06_mv = $&inj_n06_mv"
echo "inj_diff06_mv = $&inj_diff06_mv"
echo "p_vdda_uw = $&p_vdda_uw"
echo "p_ref_uw = $&p_ref_uw"
.endc
.end
