* ip_cmp: one flash comparator of initpredict.
* Decides VOP - VON > TP - TN at the rising edge of STB and holds the decision on Q (Q = VDDA for
* "above") until P1E rises in the next conversion.
*
* Input network (threshold subtracted in charge, one input pair):
*   phase 1 (P1): far plates FP/FN of the input caps sit on the ladder taps TP/TN; the gates GP/GN
*   are held at VGR by the early phase P1E, which opens half a tick before P1 falls, so each cap
*   stores (VGR - tap). Phase 2 (P2): the far plates move to VOP/VON, and the gates float to
*   GP - GN = alpha * ((VOP - VON) - (TP - TN)), alpha = Cc / (Cc + Cgate + Cpar) ~ 0.72, around
*   VGR + alpha * (output common mode - tap common mode): the threshold does not move the common
*   mode of the input pair. The core ties VGR to VREFN (0.4 V): with VCM there, at ss_cold and an
*   input common mode of VCM + 0.1 V the gates sat near 0.65 V and the PMOS pair could not decide
*   71 mV within the strobe (Design failures, 'False lock at the top of the common-mode range').
*   In the core P2 is adc_core's P2C, which opens when STB rises, and STB is its STBC, which rises
*   only once P2C is low: the far plates leave VOP/VON before the tail turns on, so each
*   comparator's kickback stays on its own floating caps and never reaches the shared OTA outputs.
* StrongARM with a PMOS input pair (PMOS delvto mismatch 2.2 mV*um against 3.9 mV*um for NMOS),
* outputs XP/XN reset low, then a NOR SR latch that holds the decision until P1E clears it.
* Sizes from the kit's mismatch law sigma(dVth) = A_vt / sqrt(W L) per device (pair: x sqrt 2).
.subckt ip_cmp VDDA VSSA VGR VOP VON TP TN P1 P1B P1E P1EB P2 P2B STB Q

* ---- far-plate switches: transmission gates on nets at 0.4-0.8 V. P1 (taps): L = 0.5u: the kit's lv devices
* have their lowest threshold near L = 0.5u (reverse short-channel), so at ss_cold (1.08 V, -20 C) a
* 0.5u/0.5u gate is ~43 kOhm at mid-rail against ~150 kOhm at L = 0.13u; tau with Cc ~ 1.5 ns.
XS1N FP P1 TP VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1P FP P1B TP VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3N FN P1 TN VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3P FN P1B TN VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* P2 switches: minimum, 0.15u/0.13u. They open on a floating far plate (~9 fF: Cc in series with the
* gate) just before the strobe, and a TG's net channel charge grows with its level, so the
* injection's difference between FP and FN follows VOP - VON: 0.5u/0.5u put 42% of VOP - VON on
* FP - FN (76 mV at -180 mV, tt), these 1.4% with P2C's ~0.7 ns fall (tt, before the anchors
* below) and 0.2% with the anchors (ss_cold, 0.7 mV at 300 mV).
* Ron ~0.5 MOhm at mid-rail at ss_cold (tg1 0.5u/0.13u 137 kOhm, scaled): tau ~5 ns on ~9 fF,
* against 7 ticks of P2. N and P of equal width, so their gate feedthrough cancels.
XS2N FP P2 VOP VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS2P FP P2B VOP VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS4N FN P2 VON VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XS4P FN P2B VON VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u

* ---- input caps: PLUS (top plate, least parasitic) on the floating gate. 4.6u x 4.6u = 32.5 fF
* ~ 3 x the pair's gate capacitance (10.7 fF at Vgs = -0.6 V, from an ac run of 2.4u/0.5u at tt):
* alpha ~ 0.72 and ~8 fF series load a side on VOP/VON.
XCP GP FP cap_cmim w=4.6u l=4.6u
XCN GN FN cap_cmim w=4.6u l=4.6u
* far-plate anchors, 2.3u x 2.3u = 8 fF to VSSA: with the far plates open at the strobe, the tail's
* rise (0.77 -> 1.07 V at ss_cold) lifts the floating gates through Cgs. Without them the pair's Vsg
* at ss_cold stayed near 0.42 V and decisions 150 mV from the threshold took ~20 ns (flash run); with
* them decisions 75 mV away take ~12 ns, and P2's injection falls to 0.2% of VOP - VON. 20 fF was
* faster still but slowed the residue's settling at tt by ~120 ns; with 8 fF it settles in 319 ns at
* tt and 369 ns at ss_cold (266 and 298 ns before the strobe gate), 9 x 8 fF a side on VOP/VON.
XCFP FP VSSA cap_cmim w=2.3u l=2.3u
XCFN FN VSSA cap_cmim w=2.3u l=2.3u

* ---- gate reset to VGR on P1E: transmission gates, 0.3u/0.5u (~70 kOhm at mid-rail at ss_cold,
* tau ~3 ns on 42 fF; at 0.4 V the NMOS half carries it); narrow so that their injection (common to
* both sides) stays small.
XR1N GP P1E VGR VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR1P GP P1EB VGR VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR2N GN P1E VGR VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XR2P GN P1EB VGR VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- strobe inverter: STBB low turns the tail on; minimum devices, it drives ~3 fF of gates.
XIN STBB STB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XIP STBB STB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u

* ---- StrongARM
* tail: 1u/0.13u, on hard (gate at 0): sets the integration current, ~60 uA peak at tt.
XMT TAIL STBB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair: 2.4u/0.5u (WL = 1.2 um^2): sigma(dVth) = 2.2/sqrt(1.2) * sqrt 2 = 2.8 mV at the
* gates, 3.9 mV at VOP/VON after alpha: the main share of the 5 mV budget. At Vgs = -0.6 V it sits in
* moderate inversion (gm/ID ~ 12 /V), which gives the integration phase its gain over the latch.
XM1 DP GP TAIL VDDA sg13_lv_pmos w=2.4u l=0.5u ng=2 as=0.41p ad=0.21p ps=4.08u pd=1.54u
XM2 DN GN TAIL VDDA sg13_lv_pmos w=2.4u l=0.5u ng=2 as=0.41p ad=0.21p ps=4.08u pd=1.54u
* cross-coupled PMOS (turn on second): 1u/0.3u, sigma(dVth) = 5.7 mV, divided by the integration
* gain (~|Vtp| gm/ID ~ 4) before it reaches the gates.
XM3 XP XN DP VDDA sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 XN XP DN VDDA sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled NMOS (turn on last, most gain before them): 0.6u/0.3u, sigma(dVth) = 10 mV raw.
XM5 XP XN VSSA VSSA sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XM6 XN XP VSSA VSSA sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* reset to VSSA while STB is low: minimum devices (speed of reset is not critical, a tick is 62.5 ns).
XMR1 XP STBB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR2 XN STBB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR3 DP STBB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMR4 DN STBB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---- NOR SR latch: XN high (VOP - VON above threshold: GP higher, M1 weaker, DN and XN rise first)
* sets Q; XP high resets it; XP = XN = 0 (reset) holds. Minimum devices, equal load on XP and XN.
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
* clear: Q low while P1E is high (ticks 0.5..6.5, and in reset), so the latch has one operating point
* (the NOR pair alone sat metastable at Q ~0.61 V, ~10 uA each from VDDA) and a decision on the
* threshold cannot linger past the next sampling. The logic reads Q at tick 16 (the edge that starts
* the next conversion), half a tick before P1E rises; P1 rises on that very edge, P2 falls before it.
* Minimum device: it only overcomes the two series 0.6u PMOS of Q's NOR while QB is low, and clears
* Q at ss_cold in 0.6 ns; a fifth of its width still did.
XQR Q P1E VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
.ends ip_cmp
