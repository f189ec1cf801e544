* ip_dacsw: bottom-plate switches of one DAC bit of initpredict, both sides
.subckt ip_dacsw VDDA VSSA INP INN VREFP VREFN P1 P1B DP DN BP BN
* One cell serves every bit, sized for the largest (16 Cu, 170 fF a side). P1E releases the top plate
* half a tick before P1 falls, so the input switches' injection does not reach the stored charge to
* first order.

* ---- input transmission gates on P1
* L = 0.3u, as the lv devices' thresholds are highest at minimum L. At ss_cold mid-rail the gate is
* 16 kOhm against 27 kOhm at 0.13u, tau 2.7 ns on 170 fF, 10 bits in 21 ns of the 6-tick track. The
* PMOS is twice the NMOS width, as it carries mid-rail and the top of the range.
XSPN BP P1  INP VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP BP P1B INP VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSNN BN P1  INN VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP BN P1B INN VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- reference switches in P2
* Single devices suffice at the reference levels, a PMOS to VREFP and an NMOS to VREFN. DP sends BP
* to VREFP and BN to VREFN, DN the reverse.
* PMOS 1u/0.13u: 6.2 kOhm at ss_cold, lowest at minimum L, a 0.4 V step settles to 0.08 mV in 9 ns
* NMOS 1u/0.2u: 4.7 kOhm at ss_cold against 7.9 kOhm at 0.13u, tau 0.8 ns
XRPP BP DPB VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRPN BP DND VREFN VSSA sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRNP BN DNB VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRNN BN DPD VREFN VSSA sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- gate drivers
* x1 inverters, one small gate on the logic bridge, each driving one switch gate in 80 ps at ss_cold
* DPB = not DP, DPD = DP
XIDP1N DPB DP  VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDP1P DPB DP  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDP2N DPD DPB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDP2P DPD DPB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* DNB = not DN, DND = DN
XIDN1N DNB DN  VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDN1P DNB DN  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIDN2N DND DNB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIDN2P DND DNB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ip_dacsw
