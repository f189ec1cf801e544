* ip_cmp: one flash comparator of initpredict
.subckt ip_cmp VDDA VSSA VGR VOP VON TP TN P1 P1B P1E P1EB P2 P2B STB Q
* The threshold is subtracted in charge ahead of a single input pair. In phase 1 each input cap
* stores VGR minus its ladder tap, and in phase 2 its far plate moves to the OTA output, so that the
* floating gates see alpha ((VOP - VON) - (TP - TN)), alpha about 0.72, and the threshold does not
* move their common mode. The core ties VGR to VREFN, 0.4 V, for the PMOS pair's Vsg: from VCM it
* cannot decide 71 mV within the strobe at ss_cold at the top of the input common-mode range
* (Design failures, 'False lock at the top of the common-mode range'). In the core P2 opens as STB
* rises and the tail turns on after it, so each comparator's kickback stays on its own caps.

* ---- far-plate switches
* P1: transmission gates with L = 0.5u, where the lv devices' threshold is lowest. At ss_cold such a
* gate is 45 kOhm at mid-rail against 137 kOhm at L = 0.13u, tau 1.5 ns with Cc.
XS1N FP P1 TP VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1P FP P1B TP VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3N FN P1 TN VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3P FN P1B TN VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* P2: minimum 0.15u/0.13u, N and P of equal width so that their gate feedthrough cancels. They open
* on a floating far plate just before the strobe, and a gate's net channel charge grows with its
* level, so the difference between the two sides' injection follows VOP - VON. These put 1.4 % of
* VOP - VON on FP - FN with P2C's slow fall, 0.2 % with the anchors below (0.5u/0.5u: 42 %). About
* 0.5 MOhm at ss_cold gives tau 5 ns on 9 fF, against 7 ticks of P2.
XS2N FP P2 VOP VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS2P FP P2B VOP VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS4N FN P2 VON VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS4P FN P2B VON VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u

* ---- input caps, top plate on the floating gate
* 32.5 fF, three times the pair's 10.7 fF of gate, for alpha 0.72. In phase 2 an input loads VOP or
* VON with about 12 fF: the anchor's 8.3 fF and Cc in series with the gate, whose channel is off
* while the tail is (the comparator bench's cin_ff).
XCP GP FP cap_cmim w=4.6u l=4.6u
XCN GN FN cap_cmim w=4.6u l=4.6u
* far-plate anchors, 8 fF to VSSA
* With the far plates open at the strobe, the tail's rise lifts the floating gates through Cgs.
* Without anchors the pair's Vsg at ss_cold stays near 0.42 V and decisions 150 mV from the
* threshold take 20 ns; with them decisions 75 mV away take 12 ns. Not 20 fF, though faster: it
* loads the residue amplifier more, whose settling has little margin.
XCFP FP VSSA cap_cmim w=2.3u l=2.3u
XCFN FN VSSA cap_cmim w=2.3u l=2.3u

* ---- gate reset to VGR on P1E
* 0.3u/0.5u transmission gates, narrow so that their injection stays small. About 70 kOhm at
* ss_cold, tau 3 ns on 42 fF, and at 0.4 V the NMOS half carries it.
XR1N GP P1E VGR VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR1P GP P1EB VGR VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR2N GN P1E VGR VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR2P GN P1EB VGR VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- strobe inverter, minimum for 3 fF of gates
XIN STBB STB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XIP STBB STB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---- StrongARM, outputs reset low
* A PMOS pair, as the kit's PMOS mismatch is 2.2 mV um against 3.9 mV um for NMOS. Each share below
* is the offset sigma at the OTA output with mismatch on that pair alone (30 samples at tt; Design
* failures, 'Comparator offset over its budget').
* tail: on hard, about 60 uA peak at tt
XMT TAIL STBB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair: 4.4 mV, the largest share (A_vt gives 2.8 mV at the gates, 3.9 mV after alpha). Kept:
* a larger pair loads the OTA. Moderate inversion (gm/ID 12 at Vgs -0.6 V) gives the integration its
* gain over the latch.
XM1 DP GP TAIL VDDA sg13_lv_pmos w=2.4u l=0.5u ng=2 as=0.41p ad=0.21p ps=4.08u pd=1.54u
XM2 DN GN TAIL VDDA sg13_lv_pmos w=2.4u l=0.5u ng=2 as=0.41p ad=0.21p ps=4.08u pd=1.54u
* cross-coupled PMOS: on second; 2.3 mV at 1u/0.3u, 1.3 mV at 3u, as 1/sqrt(area)
XM3 XP XN DP VDDA sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 XN XP DN VDDA sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* cross-coupled NMOS: on last, yet 5.7 mV at 0.6u/0.3u. Long L turns it on later: 2.4 mV at 2u/1u.
* Width alone does not (4u/0.3u: 5.3 mV), as a wider pair conducts earlier, at less gain. Cost:
* decisions at ss_cold take 3.8 to 6.5 ns (75 to 1 mV) of the 31 ns strobe, against 1.5 to 2.2 ns.
XM5 XP XN VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 XN XP VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset while STB is low: minimum, a tick is 62.5 ns
XMR1 XP STBB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR2 XN STBB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR3 DP STBB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR4 DN STBB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- NOR SR latch, minimum devices, equal load on XP and XN
* Q goes high for VOP - VON above the threshold, where GP is higher and XN rises first.
* QB = NOR(XN, Q)
XL1A QB XN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XL1B QB Q VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XL1C L1 XN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XL1D QB Q L1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* Q = NOR(XP, QB)
XL2A Q XP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XL2B Q QB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XL2C L2 XP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XL2D Q QB L2 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* clear
* Hold Q low while P1E is high, so that the latch has one operating point and a decision on the
* threshold cannot linger past the next sampling. Without it the NOR pair sits metastable at Q
* 0.61 V, drawing 10 uA a side. The logic reads Q at tick 16, half a tick before P1E rises.
* minimum: it overcomes Q's two series 0.6u PMOS only while QB is low, clears Q in 0.6 ns at ss_cold
XQR Q P1E VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
.ends ip_cmp
