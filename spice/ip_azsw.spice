* ip_azsw: autozero and summing switches of initpredict's residue amplifier
.subckt ip_azsw VDDA VSSA VCM SP SN LP LN OP ON FP FN P1 P1B P1E P1EB P2 P2B
* All switches are transmission gates with the PMOS twice the NMOS width, as the nodes sit at 0.4 to
* 0.8 V. L = 0.3u gives a lower mid-rail Ron than 0.13u at ss_cold, where Vthn + |Vthp| at minimum L
* exceeds 1.08 V. P1E opens half a tick before P1 falls, so the P1E switches are the only ones that
* inject into the floating summing nodes, and they inject the same charge on both sides.

* ---- autozero SP-OP, SN-ON (P1E)
* With the summing node's capacitance the switch adds a second pole to the OTA's unity-feedback
* loop. At 16 kOhm (ss_cold, tt 4.1 kOhm) it sits near 100 MHz, above twice the loop's bandwidth,
* and the autozero settles to 10 bits in 50 ns. The net channel charge is about 0.3 fC a side.
XA1N SP P1E  OP VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA1P SP P1EB OP VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA2N SN P1E  ON VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA2P SN P1EB ON VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- LSB top node reset LP-SP, LN-SN (P1E)
* Half the autozero switch, for half its injection. It is outside the OTA loop, and 32 kOhm on
* 0.2 pF settles to 10 bits in under 50 ns at ss_cold.
XL1N LP P1E  SP VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL1P LP P1EB SP VDDA sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2N LN P1E  SN VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2P LN P1EB SN VDDA sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- far plates to VCM (P1)
* 16 kOhm at ss_cold on Cf's 40 fF, tau 0.7 ns
XF1N FP P1  VCM VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF1P FP P1B VCM VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF2N FN P1  VCM VSSA sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF2P FN P1B VCM VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- feedback switches FP-OP, FN-ON (P2)
* In series with Cf inside the amplifier's loop, so twice the autozero switch. At most 7.6 kOhm at
* ss_cold over OP's swing puts their pole near 500 MHz, far above the loop's crossover.
XF3N FP P2  OP VSSA sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XF3P FP P2B OP VDDA sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XF4N FN P2  ON VSSA sg13_lv_nmos w=2u l=0.3u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XF4P FN P2B ON VDDA sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends ip_azsw
