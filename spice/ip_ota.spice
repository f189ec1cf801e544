* ip_ota: folded-cascode residue OTA of initpredict, NMOS input, switched-capacitor CMFB to VCM

* ota_loop: 11.7 uA, 14.0 uW with the bias diodes (tt, fast); dc gain 61-68 dB; loop crossover at
* beta ~ 0.1 with the flash load 3.5 MHz (tau 45 ns) at tt and 3.0 MHz (53 ns) at ss_cold in fast
* mode, 1.2 and 1.0 MHz in low power.
.subckt ip_ota_core VDDA VSSA VIP VIN VOP VON CMC IBN ICN IBP ICP

* ---- bias diodes: mirror units NMOS 0.75u/3u, PMOS 2u/2u, 0.25 uA each in fast mode
* VBN: 4 units. gmid_nmos tt L=2u VGS=0.275 V: 0.47 uA/um, gm/ID 18.4; 0.75u/3u has the W/L of
* 0.5u/2u (op tt: 0.94 uA at 0.27 V, gm/ID 18.5). Also the CMFB's reference.
XDBN IBN IBN VSSA VSSA sg13_lv_nmos w=3u l=3u ng=4 as=0.51p ad=0.45p ps=4.36u pd=3.9u
XWBN IBN VSSA cparasitic c=5f
* VBP: 4 units. gmid_pmos tt L=2u |VGS|=0.4 V: 0.16 uA/um, gm/ID 17.9 -> 8u for ~1 uA
* (op tt: 0.98 uA at 0.39 V, gm/ID 19)
XDBP IBP IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=4 as=1.36p ad=1.2p ps=9.36u pd=8.6u
XWBP IBP VSSA cparasitic c=5f
* VCN: 0.53 V at 0.49 uA (op tt), so the sinks sit at VDS 0.26 V, 0.13 V above VDSsat, and VOP
* goes down to 0.39 V. 0.3u/12u: strong inversion in little area (gmid_nmos tt L=2u VGS=0.525 V:
* gm/ID 6.6).
XDCN ICN ICN VSSA VSSA sg13_lv_nmos w=0.3u l=12u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XWCN ICN VSSA cparasitic c=5f
* VCP: gmid_pmos tt L=2u |VGS|=0.6 V: 1.55 uA/um -> 0.3u for 0.47 uA. At ICP's 0.61 uA it sits
* at VDDA - 0.62 V (op tt), which leaves the folding sources VSD 0.21 V at tt and 0.18 V at ss_cold
* (VDSsat 0.12 and 0.10 V).
XDCP ICP ICP VDDA VDDA sg13_lv_pmos w=0.3u l=2u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XWCP ICP VSSA cparasitic c=5f

* ---- input pair: VIN drives VOP's folding node, so VIN up pulls VOP down
* gmid_nmos tt L=1u VGS=0.25 V: 0.37 uA/um, gm/ID 23.3 -> 6u, 2.2 uA at that density
* (op tt: 2.4 uA, gm 56 uS, VGS 0.28 V at VSB 0.32 V). L = 1u keeps its gate (18 fF) small on the
* ~0.4 pF summing node.
XM1 FA VIN TAIL VSSA sg13_lv_nmos w=6u l=1u ng=2 as=1.02p ad=0.51p ps=8.68u pd=3.17u
XM2 FB VIP TAIL VSSA sg13_lv_nmos w=6u l=1u ng=2 as=1.02p ad=0.51p ps=8.68u pd=3.17u
* tail: 20 units, 5 uA (op tt: 4.8 uA)
XMT TAIL IBN VSSA VSSA sg13_lv_nmos w=15u l=3u ng=20 as=2.55p ad=2.55p ps=21.8u pd=21.8u

* ---- folding sources: 18 units, 4.5 uA each (op tt: 4.3 uA, gm/ID 19, VSD 0.21 V)
* 0.9 x the tail for a 2 uA cascode branch (gain): in a full slew one branch cuts off.
XM3 FA IBP VDDA VDDA sg13_lv_pmos w=36u l=2u ng=18 as=6.1p ad=6.1p ps=42.7u pd=42.7u
XM4 FB IBP VDDA VDDA sg13_lv_pmos w=36u l=2u ng=18 as=6.1p ad=6.1p ps=42.7u pd=42.7u

* ---- PMOS cascodes: gmid_pmos tt L=1u |VGS|=0.375 V: 0.17 uA/um, gm/ID 21 -> 12u for 2 uA
* Deep weak inversion for a small VDSsat (op: 0.12 V tt, 0.10 V ss_cold): VOP reaches 0.80 V
* at ss_cold.
XM5 VOP ICP FA VDDA sg13_lv_pmos w=12u l=1u ng=2 as=2.04p ad=1.02p ps=14.7u pd=6.34u
XM6 VON ICP FB VDDA sg13_lv_pmos w=12u l=1u ng=2 as=2.04p ad=1.02p ps=14.7u pd=6.34u

* ---- NMOS cascodes: gmid_nmos tt L=2u VGS=0.25 V: 0.29 uA/um, gm/ID 21; 0.19 uA/um at L = 3u, so
* 9u for 1.7-2 uA (op tt: 1.9 uA, gm/ID 21, gm/gds 33). SA and SB carry only the common mode: their
* pole is in the CMFB loop, not in the differential one.
XM7 VOP ICN SA VSSA sg13_lv_nmos w=9u l=3u ng=2 as=1.53p ad=0.77p ps=11.7u pd=4.67u
XM8 VON ICN SB VSSA sg13_lv_nmos w=9u l=3u ng=2 as=1.53p ad=0.77p ps=11.7u pd=4.67u

* ---- sinks: 8 units, 2 uA a side (op tt: 1.9 uA, VDS 0.26 V), all on CMC
* All on CMC, none on VBN: twice the CMFB's gm, so half the output CM offset
* (VOCM - VCM = CMC - VBN) for a given current error. Op: VOCM - VCM from -6 mV (ss_cold) to +9 mV
* (ff_hot).
XM9 SA CMC VSSA VSSA sg13_lv_nmos w=6u l=3u ng=8 as=1.02p ad=1.02p ps=8.7u pd=8.7u
XM10 SB CMC VSSA VSSA sg13_lv_nmos w=6u l=3u ng=8 as=1.02p ad=1.02p ps=8.7u pd=8.7u
.ends ip_ota_core

* C1 ties each output to CMC; C2 takes VCM - VBN in P1 and sits across C1 in P2, so in steady state
* VOCM = VCM when CMC = VBN. C1 20 fF (3.65u square), C2 10.5 fF (one Cu): in P2, 2 (C1 + C2)
* against the sinks' 0.19 pF of gate passes a quarter of the output CM to CMC. CM loop crossover
* 5.1 MHz at tt in fast mode.
.subckt ip_ota_cmfb VDDA VSSA VOP VON VCM CMC VBN P1 P1B P2 P2B RSTN
XC1P CMC VOP cap_cmim w=3.65u l=3.65u
XC1N CMC VON cap_cmim w=3.65u l=3.65u
XC2P BP TP cap_cmim w=2.6u l=2.6u
XC2N BN TN cap_cmim w=2.6u l=2.6u

* ---- P1: TP, TN to VCM; BP, BN to VBN
* Output side (0.4-0.8 V): transmission gates 0.3u/0.5u, small for small injection. switch_ron tg1
* 0.3/0.3 l=0.5 at 0.6 V: 19 kOhm tt, 77 kOhm ss_cold, 0.8 ns on C2.
* CMC side (0.2-0.4 V): NMOS alone, minimum size. switch_ron nmos 0.3 l=0.13 at 0.4 V: 8.1 kOhm tt,
* 35 kOhm ss_cold, so ~70 kOhm at 0.15u. A larger switch leaks into CMC: an on 0.3u/0.5u NMOS draws
* 0.21 nA of gate current at ff_hot (VGS 1 V, op), 20 mV of CM error on C2 over a 1 us conversion
* (80 mV in low power); 0.15u/0.13u draws 2 pA.
XS1N TP P1 VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS1P TP P1B VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS2N TN P1 VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS2P TN P1B VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS3 BP P1 VBN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS4 BN P1 VBN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u

* ---- P2: TP to VOP, TN to VON; BP, BN to CMC
XS5N TP P2 VOP VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS5P TP P2B VOP VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS6N TN P2 VON VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS6P TN P2B VON VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XS7 BP P2 CMC VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS8 BN P2 CMC VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u

* ---- RSTN low: CMC to VBN, outputs to VCM
* C1 starts at its operating charge, and CMC (capacitors and gates only) has a DC path at the
* operating point.
XIRN RST RSTN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XIRP RST RSTN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* minimum NMOS: off in operation with its gate at 0, so no gate current into CMC
XR1 CMC RST VBN VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XR2N VOP RST VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR2P VOP RSTN VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR3N VON RST VCM VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR3P VON RSTN VCM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends ip_ota_cmfb

* Two sub-cells so that a bench can break the CMFB loop at CMC.
.subckt ip_ota VDDA VSSA VIP VIN VOP VON VCM P1 P1B P2 P2B IBN ICN IBP ICP RSTN
XCORE VDDA VSSA VIP VIN VOP VON CMC IBN ICN IBP ICP ip_ota_core
* CMFB reference: the NMOS bias diode's gate
XCMFB VDDA VSSA VOP VON VCM CMC IBN P1 P1B P2 P2B RSTN ip_ota_cmfb
.ends ip_ota
