* ip_bias: constant-gm bias of initpredict, with start-up, enable and the OTA's four currents
.subckt ip_bias VDDA VSSA EN SPEED IBN ICN IBP ICP

* ---- logic inverters
XIE1 ENB EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XIE2 ENB EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XIS1 SPB SPEED VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XIS2 SPB SPEED VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---- beta multiplier, K = 4
* In weak inversion I = n UT ln(K) / RB, so the OTA's gm, mirrored at the same gm/ID, follows 1/RB.
* A branch carries 0.93 uA at tt (2.25 uW), 0.64 uA at ss_cold and 1.39 uA at ff_hot.
* MP1, MP2: 4 x 0.4u for 1 uA at 0.64 uA/um (gmid_pmos, tt, |VGS| 0.5 V), moderate inversion for
* mirror matching
XMP1 NG PG VDDA VDDA sg13_lv_pmos w=1.6u l=2u ng=4 as=0.27p ad=0.24p ps=2.74u pd=2.4u
XMP2 PG PG VDDA VDDA sg13_lv_pmos w=1.6u l=2u ng=4 as=0.27p ad=0.24p ps=2.74u pd=2.4u
* MN1: 4 x 0.5u for 0.95 uA at 0.47 uA/um (gmid_nmos, tt, VGS 0.275 V), gm/ID 18
XMN1 NG NG VSSA VSSA sg13_lv_nmos w=2u l=2u ng=4 as=0.34p ad=0.30p ps=3.36u pd=3u
* MN2: K x MN1
XMN2 PG NG NR VSSA sg13_lv_nmos w=8u l=2u ng=16 as=1.36p ad=1.36p ps=13.44u pd=13.44u
* RB: 270 squares, 69 kOhm, drops 64 mV at 0.93 uA (n UT ln 4 plus MN2's body effect)
XRB NR VSSA VSSA rppd w=0.5u l=135u b=0

* ---- core off while EN is low
XEP PG EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XEN NG ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- start-up without static current
* EN's rising edge kicks X through CK, MS pulls PG low, and MXS discharges X once NG is up. MXR
* holds X low while EN is low. MS is needed: without it the core stays off after EN at ss_cold in
* low power and takes 39 us to start after a 0.1 us supply ramp.
* CK: 19.4 fF against 3 fF on X lifts X to 0.58 V, and X is back under 0.1 V within 45 ns
XCK X EN cap_cmim w=3.6u l=3.6u
XMS PG X VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMXS X NG VSSA VSSA sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMXR X ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- output mirrors
* One unit is always on and three more sit behind a switch that SPEED closes. The switches are in
* the drains, so that a mode change leaves the core's gate nodes alone.
* IBN: MP1's units (0.24 uA each) into the OTA's NMOS diode at 0.27 V
XPB1 IBN PG VDDA VDDA sg13_lv_pmos w=0.4u l=2u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XPB3 DPB PG VDDA VDDA sg13_lv_pmos w=1.2u l=2u ng=3 as=0.20p ad=0.20p ps=2.06u pd=2.06u
XSPB IBN SPB DPB VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* ICN: L = 4u for half the unit current, into the OTA's NMOS cascode diode at 0.44 V
* Two units always on, so ICN falls to one half in low power where the branches fall to a quarter.
* The diode is in moderate inversion and its VGS falls more than the weakly inverted cascodes': at a
* quarter VCN would fall 131 mV at tt, the sinks 3 mV under VDSsat; at one half it falls 75 mV and
* the sinks keep 35 mV or more at every corner (0.15 uW at tt).
XPC1 ICN PG VDDA VDDA sg13_lv_pmos w=0.8u l=4u ng=2 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XPC3 DPC PG VDDA VDDA sg13_lv_pmos w=0.8u l=4u ng=2 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XSPC ICN SPB DPC VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* IBP: from the OTA's PMOS diode at VDDA - 0.39 V
* The units are 0.43u, not MN1's 0.5u, because DIBL at 0.8 V against MN1's 0.28 V adds about 20 %.
* IBP / IBN then stays within -8 % and +15 % over corners and modes, which the CMFB takes up.
XNB1 IBP NG VSSA VSSA sg13_lv_nmos w=0.43u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNB3 DNB NG VSSA VSSA sg13_lv_nmos w=1.29u l=2u ng=3 as=0.26p ad=0.26p ps=2.52u pd=2.52u
XSNB IBP SPEED DNB VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* ICP: L = 4u, from the OTA's PMOS cascode diode at VDDA - 0.62 V
* ICP is 0.61 uA, not half of IBP, as the NMOS threshold is about 20 mV lower at L = 4u than at 2u.
* VCP then sits 20 mV lower, which only adds VSD to the folding sources.
XNC1 ICP NG VSSA VSSA sg13_lv_nmos w=0.43u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNC3 DNC NG VSSA VSSA sg13_lv_nmos w=1.29u l=4u ng=3 as=0.26p ad=0.26p ps=2.52u pd=2.52u
XSNC ICP SPEED DNC VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- OTA's diodes to the rails while EN is low
XKB IBN ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKC ICN ENB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKP IBP EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XKQ ICP EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends ip_bias
