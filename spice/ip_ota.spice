* ip_ota: residue amplifier OTA of initpredict. Fully differential folded cascode, NMOS input pair
* (input common mode VCM = 0.6 V, set in phase 1 by the autozero switches that short each input to
* its output), switched-capacitor CMFB to VCM.
*
* Polarity: VIN drives the folding node of the VOP branch, so VIN up pulls VOP down (VIN's summing
* node is tied to VOP by Cf: negative feedback).
*
* Served: residue amplifier, per side Cs = 32 Cu ~ 336 fF, Cf = 4 Cu ~ 42 fF, beta ~ 0.1, load
* ~150 fF with Cf(1 - beta). Closed-loop tau = CL / (beta gm): gm = 60 uS (fast) gives 25 ns.
* Currents (fast; one quarter in low power, set by ip_bias's SPEED fingers):
*   tail 5 uA (2.5 uA a input device), folding sources 5 uA each, cascode branches 2.5 uA each,
*   bias diodes 1 + 1 + 0.5 + 0.5 uA from ip_bias: 13 uA, 15.6 uW at 1.2 V.
* Unit fingers of the mirrors: NMOS 0.5u/1u and PMOS 0.8u/1u, 0.25 uA each in fast mode, so that
* every ratio is a finger count.
*
* Ports from ip_bias: IBN, ICN (currents in, to NMOS diodes), IBP, ICP (currents out, from PMOS
* diodes). With ip_bias disabled the diodes are parked at the rails and every device is off.
*
* Two sub-cells so that a bench can break the CMFB loop at CMC (ota_loop): ip_ota_core, the
* amplifier; ip_ota_cmfb, the switched-capacitor CMFB. ip_ota is the two together.

.subckt ip_ota_core VDDA VSSA VIP VIN VOP VON CMC IBN ICN IBP ICP
* ---- bias diodes (currents from ip_bias)
* VBN: gmid_nmos tt L=1u VGS=0.27 V, 0.5 uA/um at gm/ID = 20: 4 unit fingers at 1 uA.
XDBN IBN IBN VSSA VSSA sg13_lv_nmos w=3u l=3u ng=4 as=0.51p ad=0.45p ps=4.36u pd=3.9u
XWBN IBN VSSA cparasitic c=5f
* VBP: gmid_pmos tt L=1u |VGS|=0.4 V, 0.29 uA/um at gm/ID = 18: 4 unit fingers at 1 uA.
XDBP IBP IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=4 as=1.36p ad=1.2p ps=9.36u pd=8.6u
XWBP IBP VSSA cparasitic c=5f
* VCN: NMOS cascode gate = VGS(cascode) + ~0.2 V for the sinks: a long, narrow diode in strong
* inversion (gmid_nmos tt L=2u VGS=0.5 V: 6.1 uA/um, scaled by L) at 0.5 uA.
XDCN ICN ICN VSSA VSSA sg13_lv_nmos w=0.3u l=12u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XWCN ICN VSSA cparasitic c=5f
* VCP: PMOS cascode gate = VDDA - (|VGS|(cascode) + ~0.15 V for the sources): long narrow diode
* (gmid_pmos tt L=2u |VGS|=0.6 V: 1.55 uA/um) at 0.5 uA.
XDCP ICP ICP VDDA VDDA sg13_lv_pmos w=0.3u l=2u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XWCP ICP VSSA cparasitic c=5f

* ---- input pair: gmid_nmos tt L=0.5u VGS=0.25 V: 0.33 uA/um, gm/ID = 26 -> W = 6u, gm ~ 60 uS
* at 2.5 uA. L = 0.5u: its ro sits under the PMOS cascode, so the short L costs little gain, and
* its gate (~6 fF) adds little to the summing node.
XM1 FA VIN TAIL VSSA sg13_lv_nmos w=6u l=1u ng=2 as=1.02p ad=0.51p ps=8.68u pd=3.17u
XM2 FB VIP TAIL VSSA sg13_lv_nmos w=6u l=1u ng=2 as=1.02p ad=0.51p ps=8.68u pd=3.17u
* tail: 20 unit fingers, 5 uA
XMT TAIL IBN VSSA VSSA sg13_lv_nmos w=15u l=3u ng=20 as=2.55p ad=2.55p ps=21.8u pd=21.8u

* ---- folding sources: 20 PMOS unit fingers, 5 uA each
XM3 FA IBP VDDA VDDA sg13_lv_pmos w=36u l=2u ng=18 as=6.1p ad=6.1p ps=42.7u pd=42.7u
XM4 FB IBP VDDA VDDA sg13_lv_pmos w=36u l=2u ng=18 as=6.1p ad=6.1p ps=42.7u pd=42.7u
* ---- PMOS cascodes: gmid_pmos tt L=0.5u |VGS|=0.4 V: 0.45 uA/um, gm/ID = 19.5 -> W = 5u at 2.5 uA
XM5 VOP ICP FA VDDA sg13_lv_pmos w=12u l=1u ng=2 as=2.04p ad=1.02p ps=14.7u pd=6.34u
XM6 VON ICP FB VDDA sg13_lv_pmos w=12u l=1u ng=2 as=2.04p ad=1.02p ps=14.7u pd=6.34u
* ---- NMOS cascodes: gmid_nmos tt L=1u VGS=0.27 V: 0.6 uA/um, gm/ID = 20 -> W = 4u at 2.5 uA
XM7 VOP ICN SA VSSA sg13_lv_nmos w=9u l=3u ng=2 as=1.53p ad=0.77p ps=11.7u pd=4.67u
XM8 VON ICN SB VSSA sg13_lv_nmos w=9u l=3u ng=2 as=1.53p ad=0.77p ps=11.7u pd=4.67u
* ---- sinks, 2.5 uA a side: half fixed (5 fingers on VBN), half under the CMFB (5 fingers on CMC)
XM9 SA CMC VSSA VSSA sg13_lv_nmos w=6u l=3u ng=8 as=1.02p ad=1.02p ps=8.7u pd=8.7u
XM10 SB CMC VSSA VSSA sg13_lv_nmos w=6u l=3u ng=8 as=1.02p ad=1.02p ps=8.7u pd=8.7u
.ends ip_ota_core

* Switched-capacitor CMFB. C1 (one a side) always ties the output to CMC; C2 (one a side) is
* charged to VCM - VBN in P1 (refresh) and put across C1 in P2 (amplification). In steady state
* C1 holds VCM - VBN, so VOCM = VCM when CMC = VBN, i.e. when the CMFB sinks carry their share.
* C1 = 20 fF (3.65u x 3.65u), C2 = 10.5 fF (2.6u x 2.6u, one Cu): the CMC node carries the sinks'
* gates (~40 fF), attenuation 2 C1 / (2 C1 + 2 C2 + Cg) ~ 0.4 in P2.
* Switches on the output side (TP, TN at 0.4 - 0.8 V): transmission gates 0.3u/0.5u, small for small
* injection (switch_ron tt tg1 vsig=0.6: tens of kOhm, ample for 10.5 fF in a 250 ns phase).
* Switches on the CMC side (BP, BN, CMC, VBN at 0.2 - 0.4 V): NMOS alone, minimum 0.15u/0.13u
* (switch_ron tt nmos vsig=0.4 ~ 16 kOhm). A PMOS is off at these levels, and a larger NMOS leaks:
* with VGS ~ 1 V an on 0.3u/0.5u NMOS tunnels 0.27 nA from its gate into CMC at ff_hot, which the
* refresh turns into a CM error of I T / C2 ~ 25 mV (fast) and 100 mV (low power).
.subckt ip_ota_cmfb VDDA VSSA VOP VON VCM CMC VBN P1 P1B P2 P2B
XC1P CMC VOP cap_cmim w=3.65u l=3.65u
XC1N CMC VON cap_cmim w=3.65u l=3.65u
XC2P BP TP cap_cmim w=2.6u l=2.6u
XC2N BN TN cap_cmim w=2.6u l=2.6u
* P1: TP, TN to VCM; BP, BN to VBN
XS1N TP P1 VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS1P TP P1B VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS2N TN P1 VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS2P TN P1B VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS3 BP P1 VBN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS4 BN P1 VBN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
* P2: TP to VOP, TN to VON; BP, BN to CMC
XS5N TP P2 VOP VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS5P TP P2B VOP VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS6N TN P2 VON VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS6P TN P2B VON VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS7 BP P2 CMC VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS8 BN P2 CMC VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
.ends ip_ota_cmfb

.subckt ip_ota VDDA VSSA VIP VIN VOP VON VCM P1 P1B P2 P2B IBN ICN IBP ICP
XCORE VDDA VSSA VIP VIN VOP VON CMC IBN ICN IBP ICP ip_ota_core
* the CMFB's reference is the NMOS bias diode's gate, IBN
XCMFB VDDA VSSA VOP VON VCM CMC IBN P1 P1B P2 P2B ip_ota_cmfb
.ends ip_ota
