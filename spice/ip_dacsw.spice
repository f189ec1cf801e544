* ip_dacsw: bottom-plate switches of one DAC bit of initpredict, both sides.
* BP/BN are the bit's P-side and N-side bottom plates. One cell, sized for the largest bit (16 Cu,
* ~170 fF a side), serves every bit.
*   P1 (P1B its complement, both from ip_pbuf): BP <- INP, BN <- INN through transmission gates.
*   P2, DP high (DP = P2 and D): BP <- VREFP (PMOS), BN <- VREFN (NMOS).
*   P2, DN high (DN = P2 and not D): BP <- VREFN (NMOS), BN <- VREFP (PMOS).
*   DP = DN = 0 outside P2. P1 and P2 never overlap (P1 falls at tick 7, P2 rises at 7.5).
* Bottom-plate sampling: the top plate is released by P1E half a tick before P1 falls, so the input
* gates' charge injection lands on driven or floating bottom plates and does not reach the stored
* charge to first order; what remains is equal on both sides (same devices, same signal range).
* DP and DN come from logic bridges: each goes through two local inverters (the bridge sees one
* minimum gate) that give the PMOS and NMOS gate drives.
.subckt ip_dacsw VDDA VSSA INP INN VREFP VREFN P1 P1B DP DN BP BN

* ---- input transmission gates, L = 0.3u (at L = 0.13u the ss_cold gate at mid-rail is 27 kOhm
* against 16 kOhm: the lv devices' thresholds are highest at minimum L). PMOS twice the NMOS width
* (the PMOS carries mid-rail and the top of the range).
* switch_ron ss_cold tg2 wn=1 wp=2 l=0.3: 4.2 / 16.0 / 5.1 kOhm at 0.4 / 0.6 / 0.8 V (tt 2.3 / 4.1 /
* 4.8 kOhm); tau = 16k x 170 fF = 2.7 ns worst, 10 bits (7.6 tau) in 21 ns, far inside the 6-tick
* track; tracking-lag spread 2 ns x 45 uV/ns (-1 dBFS, 20 kHz) = 0.1 LSB. cgate 8.8 fF a gate pair.
XSPN BP P1  INP VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP BP P1B INP VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSNN BN P1  INN VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP BN P1B INN VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- reference switches. VREFP (0.8 V) through PMOS (|Vgs| = 0.8 V), VREFN (0.4 V) through NMOS
* (Vgs = VDD - 0.4 V): single devices suffice at the reference levels.
* PMOS 1u/0.13u: switch_ron ss_cold pmos w=1 l=0.13 at 0.8 V: 6.2 kOhm (tt 4.8 kOhm); the pmos has
* its lowest Ron at minimum L. tau = 1.05 ns on 170 fF; a 0.4 V step to 0.08 mV (8.5 tau) in 9 ns.
* NMOS 1u/0.2u: switch_ron ss_cold nmos w=1 l=0.2 at 0.4 V: 4.7 kOhm (tt 2.0 kOhm; 7.9 kOhm at
* l=0.13); tau = 0.8 ns on 170 fF.
XRPP BP DPB VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRPN BP DND VREFN VSSA sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRNP BN DNB VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRNN BN DPD VREFN VSSA sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- gate drivers: x1 inverters (inverter_delay x1: 0.5u/1.0u, L = 0.13u; cin 2.9 fF on the bridge;
* each drives one switch gate, ~2.6 fF + wire: tt ~50 ps, ss_cold ~80 ps at 10 fF).
* DPB = not DP (PMOS gate, BP <- VREFP); DPD = DP buffered (NMOS gate, BN <- VREFN)
XIDP1N DPB DP  VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDP1P DPB DP  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDP2N DPD DPB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDP2P DPD DPB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* DNB = not DN (PMOS gate, BN <- VREFP); DND = DN buffered (NMOS gate, BP <- VREFN)
XIDN1N DNB DN  VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDN1P DNB DN  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDN2N DND DNB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDN2P DND DNB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ip_dacsw
