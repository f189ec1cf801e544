* ip_ota: folded-cascode residue OTA of initpredict, NMOS input, switched-capacitor CMFB to VCM

.subckt ip_ota_core VDDA VSSA VIP VIN VOP VON CMC IBN ICN IBP ICP

* ---- bias diodes
* Mirror units are NMOS 0.75u/3u and PMOS 2u/2u, 0.25 uA each in fast mode.
* VBN: 4 units, the W/L of MN1's 0.5u/2u (gm/ID 18.5), also the CMFB's reference
XDBN IBN IBN VSSA VSSA sg13_lv_nmos w=3u l=3u ng=4 as=0.51p ad=0.45p ps=4.36u pd=3.9u
XWBN IBN VSSA cparasitic c=5f
* VBP: 4 units, 8u for 1 uA at 0.16 uA/um (gmid_pmos, tt, |VGS| 0.4 V)
XDBP IBP IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=4 as=1.36p ad=1.2p ps=9.36u pd=8.6u
XWBP IBP VSSA cparasitic c=5f
* VCN: 0.6u/12u, moderate inversion, so that it falls with temperature and corner as the cascodes'
* VGS does and the sinks sit near VDS 0.2 V at every corner. ICN is half in low power, not a quarter
* (ip_bias). At +-380 mV out the cascodes and the sinks stay at least 37 and 35 mV above VDSsat in
* both modes (least: cascodes at ff_hot fast, sinks at ss_cold low power; Design failures, 'NMOS
* cascodes out of saturation at ff_hot').
XDCN ICN ICN VSSA VSSA sg13_lv_nmos w=0.6u l=12u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XWCN ICN VSSA cparasitic c=5f
* VCP: 0.3u for 0.47 uA at 1.55 uA/um (gmid_pmos, tt, |VGS| 0.6 V). At ICP's 0.61 uA it sits at
* VDDA - 0.62 V, which leaves the folding sources VSD 0.21 V at tt and 0.18 V at ss_cold.
XDCP ICP ICP VDDA VDDA sg13_lv_pmos w=0.3u l=2u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XWCP ICP VSSA cparasitic c=5f

* ---- input pair
* VIN drives VOP's folding node, so VIN up pulls VOP down.
* 12u for 5 uA at 0.42 uA/um (gmid_nmos, tt, VGS 0.26 V), gm 0.1 mS, for a loop time constant of
* about 40 ns at ss_cold: the nine comparators' 150 fF sit on each output. L = 1u keeps its 36 fF
* of gate small on the 0.4 pF summing node.
XM1 FA VIN TAIL VSSA sg13_lv_nmos w=12u l=1u ng=4 as=2.04p ad=1.02p ps=17.4u pd=6.3u
XM2 FB VIP TAIL VSSA sg13_lv_nmos w=12u l=1u ng=4 as=2.04p ad=1.02p ps=17.4u pd=6.3u
* tail: 40 units, 10 uA
XMT TAIL IBN VSSA VSSA sg13_lv_nmos w=30u l=3u ng=40 as=5.1p ad=5.1p ps=43.6u pd=43.6u

* ---- folding sources
* 36 units, 9 uA each. 0.9 times the tail leaves a 4 uA cascode branch for gain, and one branch
* cuts off in a full slew.
XM3 FA IBP VDDA VDDA sg13_lv_pmos w=72u l=2u ng=36 as=12.2p ad=12.2p ps=85.4u pd=85.4u
XM4 FB IBP VDDA VDDA sg13_lv_pmos w=72u l=2u ng=36 as=12.2p ad=12.2p ps=85.4u pd=85.4u

* ---- PMOS cascodes
* 24u for 4 uA at 0.17 uA/um (gmid_pmos, tt, |VGS| 0.375 V), deep weak inversion for a VDSsat of
* 0.12 V, so that VOP reaches 0.80 V at ss_cold
XM5 VOP ICP FA VDDA sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.04p ps=29.4u pd=12.7u
XM6 VON ICP FB VDDA sg13_lv_pmos w=24u l=1u ng=4 as=4.08p ad=2.04p ps=29.4u pd=12.7u

* ---- NMOS cascodes
* 18u/3u for 3.4 to 4 uA at 0.19 uA/um, gm/ID 21. SA and SB carry only the common mode, so their
* pole is in the CMFB loop, not in the differential one.
XM7 VOP ICN SA VSSA sg13_lv_nmos w=18u l=3u ng=4 as=3.06p ad=1.53p ps=23.4u pd=9.3u
XM8 VON ICN SB VSSA sg13_lv_nmos w=18u l=3u ng=4 as=3.06p ad=1.53p ps=23.4u pd=9.3u

* ---- sinks
* 16 units, 4 uA a side, all on CMC and none on VBN. That doubles the CMFB's gm and halves the
* output common-mode offset for a given current error.
XM9 SA CMC VSSA VSSA sg13_lv_nmos w=12u l=3u ng=16 as=2.04p ad=2.04p ps=17.4u pd=17.4u
XM10 SB CMC VSSA VSSA sg13_lv_nmos w=12u l=3u ng=16 as=2.04p ad=2.04p ps=17.4u pd=17.4u
.ends ip_ota_core

.subckt ip_ota_cmfb VDDA VSSA VOP VON VCM CMC VBN P1 P1B P2 P2B RSTN
* C1 ties each output to CMC. C2 takes VCM - VBN in P1 and sits across C1 in P2, so that the output
* common mode settles at VCM when CMC = VBN.
* C1 20 fF and C2 10.5 fF against the sinks' 0.38 pF of gate pass a seventh of the output common
* mode to CMC, a loop crossover of 4.2 MHz at tt in fast mode
XC1P CMC VOP cap_cmim w=3.65u l=3.65u
XC1N CMC VON cap_cmim w=3.65u l=3.65u
XC2P BP TP cap_cmim w=2.6u l=2.6u
XC2N BN TN cap_cmim w=2.6u l=2.6u

* ---- P1, C2 to VCM and VBN
* output side: 0.3u/0.5u transmission gates, small for small injection, 77 kOhm at ss_cold, 0.8 ns
* CMC side: a minimum NMOS alone, about 70 kOhm at ss_cold
* A larger switch leaks into CMC. An on 0.3u/0.5u NMOS draws 0.21 nA of gate current at ff_hot, 20 mV
* of common-mode error on C2 over a 1 us conversion, where 0.15u/0.13u draws 2 pA.
XS1N TP P1 VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS1P TP P1B VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS2N TN P1 VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS2P TN P1B VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS3 BP P1 VBN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS4 BN P1 VBN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u

* ---- P2, C2 across C1
XS5N TP P2 VOP VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS5P TP P2B VOP VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS6N TN P2 VON VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS6P TN P2B VON VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS7 BP P2 CMC VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS8 BN P2 CMC VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u

* ---- reset, CMC to VBN and outputs to VCM
* C1 starts at its operating charge, and CMC, otherwise only capacitors and gates, has a DC path at
* the operating point.
XIRN RST RSTN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XIRP RST RSTN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* minimum NMOS, so that no gate current reaches CMC
XR1 CMC RST VBN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XR2N VOP RST VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR2P VOP RSTN VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR3N VON RST VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR3P VON RSTN VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends ip_ota_cmfb

* two sub-cells, so that a bench can break the CMFB loop at CMC
.subckt ip_ota VDDA VSSA VIP VIN VOP VON VCM P1 P1B P2 P2B IBN ICN IBP ICP RSTN
XCORE VDDA VSSA VIP VIN VOP VON CMC IBN ICN IBP ICP ip_ota_core
* CMFB reference: the NMOS bias diode's gate
XCMFB VDDA VSSA VOP VON VCM CMC IBN P1 P1B P2 P2B RSTN ip_ota_cmfb
.ends ip_ota
