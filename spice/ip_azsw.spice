* ip_azsw: autozero and summing switches of initpredict's residue amplifier.
*   P1E: SP-OP and SN-ON shorted (OTA autozeroed in unity feedback, nodes near VCM 0.6 V);
*        LP-SP and LN-SN shorted (the split array's LSB top nodes reset with the summing nodes).
*   P1:  FP, FN (far plates of Cf) -> VCM.
*   P2:  FP -> OP, FN -> ON (Cf closes the gain-of-8 loop).
* P1E opens half a tick before P1, P1 falls half a tick before P2 rises: SP/SN float before any
* plate moves. Only the P1E switches inject into the floating summing nodes; they are identical on
* the two sides, so their charge is common mode to first order. All switches are transmission gates
* (nodes sit at 0.4-0.8 V), L = 0.3u (lower mid-rail Ron than L = 0.13u at ss_cold, where
* Vthn + |Vthp| at minimum L exceeds 1.08 V), PMOS twice the NMOS width.
.subckt ip_azsw VDDA VSSA VCM SP SN LP LN OP ON FP FN P1 P1B P1E P1EB P2 P2B

* ---- autozero SP-OP, SN-ON (P1E). In unity feedback the switch and the summing-node capacitance
* (~0.4 pF: array top plate, Cf, OTA gate) form a second loop pole at 1/(Ron Cser), Cser ~ 0.1 pF:
* with 16 kOhm it sits at ~100 MHz, above twice the OTA's unity-feedback bandwidth (< 50 MHz); the
* autozero settles to 10 bits in ~7.6 x 16k x 0.4 pF = 50 ns at ss_cold, under a tick.
* switch_ron ss_cold tg2 wn=1 wp=2 l=0.3: 16.0 kOhm at 0.6 V (tt 4.1 kOhm); cgate 8.8 fF.
* Channel charge ~0.6 fC (N) against ~1.2 fC (P) of opposite sign: ~0.3 fC net, common mode.
XA1N SP P1E  OP VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA1P SP P1EB OP VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA2N SN P1E  ON VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA2P SN P1EB ON VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- LSB top node reset LP-SP, LN-SN (P1E): outside the OTA loop, a load hanging on SP; half the
* autozero switch (half its injection). switch_ron ss_cold tg2 wn=0.5 wp=1 l=0.3: ~32 kOhm at
* 0.6 V (twice the wn=1 entry); tau ~ 32k x 0.2 pF = 6.4 ns, 10 bits in < 50 ns.
XL1N LP P1E  SP VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL1P LP P1EB SP VDDA sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2N LN P1E  SN VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2P LN P1EB SN VDDA sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- far plates to VCM (P1): Cf (~40 fF) charged to VCM - autozero level, tau < 1 ns.
* switch_ron ss_cold tg2 wn=1 wp=2 l=0.3: 16.0 kOhm at 0.6 V (tt 4.1 kOhm): 0.7 ns on 40 fF.
XF1N FP P1  VCM VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF1P FP P1B VCM VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF2N FN P1  VCM VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF2P FN P1B VCM VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- feedback switches FP-OP, FN-ON (P2): in the amplifier's loop, in series with Cf; OP swings
* over ~0.35-0.85 V. switch_ron ss_cold tg2 wn=2 wp=4 l=0.3: 1.9 / 7.6 / 2.65 kOhm at 0.4 / 0.6 /
* 0.8 V (tt 1.1 / 2.0 / 2.4 kOhm): Ron x Cf = 0.3 ns, a pole near 500 MHz, far above the loop's
* crossover; two fingers each.
XF3N FP P2  OP VSSA sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XF3P FP P2B OP VDDA sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XF4N FN P2  ON VSSA sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XF4P FN P2B ON VDDA sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends ip_azsw
