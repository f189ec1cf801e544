* ip_bias: self-biased constant-gm reference of initpredict, with the OTA's four bias currents.
*
* Core: beta multiplier, MN2 = K x MN1 with K = 4, rppd RB in MN2's source. Both NMOS in weak
* inversion, so I = n UT ln(K) / RB and gm(MN1) = ln(K) / RB: the OTA's devices, fed by mirrors of
* this current and sized at the same gm/ID, get a gm set by RB alone (constant gm over corners).
* About 1 uA a branch; two branches, 2.4 uW at 1.2 V. The start-up draws nothing once the core runs.
*
* Outputs (currents into diodes inside ip_ota, so the cells stay separable):
*   IBN  sources 1.0 uA (fast) into the OTA's NMOS current-source diode (tail, sinks)
*   ICN  sources 0.5 uA into the OTA's NMOS cascode-bias diode
*   IBP  sinks   1.0 uA from the OTA's PMOS current-source diode (folding sources)
*   ICP  sinks   0.5 uA from the OTA's PMOS cascode-bias diode
* SPEED = 1 (fast): four fingers a mirror; SPEED = 0 (low power): one finger, one quarter. The
* core does not move with SPEED.
* EN = 0: PG parked at VDDA, NG at VSSA (the core off, no current), IBN/ICN parked at VSSA and
* IBP/ICP at VDDA (the OTA's diodes, hence every OTA device, off).
* Unit mirror fingers: PMOS 0.4u/2u, NMOS 0.5u/2u, 0.25 uA each (fingers of one width so the
* ratios are finger counts). L = 2u for matching and output resistance of the mirrors.
.subckt ip_bias VDDA VSSA EN SPEED IBN ICN IBP ICP

* ---- logic inverters (EN, SPEED at 0 / VDDA): minimum devices, no static current
XIE1 ENB EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XIE2 ENB EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XIS1 SPB SPEED VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XIS2 SPB SPEED VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---- core
* MP1/MP2: gmid_pmos tt L=2u |VGS|=0.5 V: 0.64 uA/um, gm/ID = 10.8; 4 x 0.4u -> 1.0 uA. Moderate
* inversion for the PMOS (better mirror matching than weak inversion, no headroom issue on top).
XMP1 NG PG VDDA VDDA sg13_lv_pmos w=1.6u l=2u ng=4 as=0.27p ad=0.24p ps=2.74u pd=2.4u
XMP2 PG PG VDDA VDDA sg13_lv_pmos w=1.6u l=2u ng=4 as=0.27p ad=0.24p ps=2.74u pd=2.4u
* MN1: gmid_nmos tt L=2u VGS=0.27 V: 0.5 uA/um at gm/ID = 19 (weak inversion); 4 x 0.5u -> 1 uA.
XMN1 NG NG VSSA VSSA sg13_lv_nmos w=2u l=2u ng=4 as=0.34p ad=0.30p ps=3.36u pd=3u
* MN2: K = 4 times MN1 (16 fingers), its source lifted by RB.
XMN2 PG NG NR VSSA sg13_lv_nmos w=8u l=2u ng=16 as=1.36p ad=1.36p ps=13.44u pd=13.44u
* RB: n UT ln4 ~ 50 mV (tuned in sim with MN2's body effect) at 1 uA; rppd 0.5u wide.
XRB NR VSSA VSSA rppd w=0.5u l=135u b=0

* ---- enable: park the core off
XEP PG EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XEN NG ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- start-up, no static current: CK couples EN's rising edge (or the supply ramp, EN tied
* high) onto X; X turns MS on, which pulls PG low and forces current into MN1. As soon as NG rises,
* MXS discharges X and MS is off; X then has no DC path up, so nothing flows. ENB resets X.
* CK 3.6u x 3.6u = 19.4 fF against ~3 fF on X: a kick of ~1 V.
XCK X EN cap_cmim w=3.6u l=3.6u
XMS PG X VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMXS X NG VSSA VSSA sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXR X ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- output mirrors: 1 unit finger always on + 3 behind a drain switch closed in fast mode.
* Drain switches (not gate switches): the mirror's gate node stays that of the core; the switch's
* drop only eats the output's headroom. The cascode-bias outputs (ICN, ICP) use L = 4u, half the
* unit current.
* IBN (PMOS, sources into the OTA's NMOS diode ~0.3 V)
XPB1 IBN PG VDDA VDDA sg13_lv_pmos w=0.4u l=2u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XPB3 DPB PG VDDA VDDA sg13_lv_pmos w=1.2u l=2u ng=3 as=0.20p ad=0.20p ps=2.06u pd=2.06u
XSPB IBN SPB DPB VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* ICN (PMOS, into the OTA's NMOS cascode diode ~0.5 V)
XPC1 ICN PG VDDA VDDA sg13_lv_pmos w=0.4u l=4u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XPC3 DPC PG VDDA VDDA sg13_lv_pmos w=1.2u l=4u ng=3 as=0.20p ad=0.20p ps=2.06u pd=2.06u
XSPC ICN SPB DPC VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* IBP (NMOS, sinks from the OTA's PMOS diode ~VDDA - 0.4 V)
XNB1 IBP NG VSSA VSSA sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNB3 DNB NG VSSA VSSA sg13_lv_nmos w=1.5u l=2u ng=3 as=0.26p ad=0.26p ps=2.52u pd=2.52u
XSNB IBP SPEED DNB VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* ICP (NMOS, sinks from the OTA's PMOS cascode diode ~VDDA - 0.6 V)
XNC1 ICP NG VSSA VSSA sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNC3 DNC NG VSSA VSSA sg13_lv_nmos w=1.5u l=4u ng=3 as=0.26p ad=0.26p ps=2.52u pd=2.52u
XSNC ICP SPEED DNC VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- parking with EN low: the OTA's NMOS diodes to VSSA, its PMOS diodes to VDDA
XKB IBN ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKC ICN ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKP IBP EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKQ ICP EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends ip_bias
