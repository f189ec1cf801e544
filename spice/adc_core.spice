* adc_core: the analog core of initpredict, its leaf cells joined (included by the decks)
.subckt adc_core VDDA VSSA VREFP VREFN VCM INP INN EN SPEED RSTN P1ND P1END P2D STBD
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8

* ---- phase buffers
* P1ND and P1END are active low. P1 and P1E leave on the buffers' YB, so RSTN low holds phase 1.
XPB1  VDDA VSSA P1ND  RSTN P1B  P1  ip_pbuf
XPB1E VDDA VSSA P1END RSTN P1EB P1E ip_pbuf
XPB2  VDDA VSSA P2D   RSTN P2   P2B ip_pbuf
XPBS  VDDA VSSA STBD  RSTN STB  STBB ip_pbuf

* ---- bias and residue amplifier
XBIAS VDDA VSSA EN SPEED IBN ICN IBP ICP ip_bias
XOTA  VDDA VSSA SN SP VOP VON VCM P1 P1B P2 P2B IBN ICN IBP ICP RSTN ip_ota
XAZ   VDDA VSSA VCM SP SN LP LN VOP VON FP FN P1 P1B P1E P1EB P2 P2B ip_azsw
XDAC  SP SN LP LN FP FN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 VSSA ip_dac
XSW0 VDDA VSSA INP INN VREFP VREFN P1 P1B DP0 DN0 BP0 BN0 ip_dacsw
XSW1 VDDA VSSA INP INN VREFP VREFN P1 P1B DP1 DN1 BP1 BN1 ip_dacsw
XSW2 VDDA VSSA INP INN VREFP VREFN P1 P1B DP2 DN2 BP2 BN2 ip_dacsw
XSW3 VDDA VSSA INP INN VREFP VREFN P1 P1B DP3 DN3 BP3 BN3 ip_dacsw
XSW4 VDDA VSSA INP INN VREFP VREFN P1 P1B DP4 DN4 BP4 BN4 ip_dacsw
XSW5 VDDA VSSA INP INN VREFP VREFN P1 P1B DP5 DN5 BP5 BN5 ip_dacsw
XSW6 VDDA VSSA INP INN VREFP VREFN P1 P1B DP6 DN6 BP6 BN6 ip_dacsw
XSW7 VDDA VSSA INP INN VREFP VREFN P1 P1B DP7 DN7 BP7 BN7 ip_dacsw
XSW8 VDDA VSSA INP INN VREFP VREFN P1 P1B DP8 DN8 BP8 BN8 ip_dacsw
XSW9 VDDA VSSA INP INN VREFP VREFN P1 P1B DP9 DN9 BP9 BN9 ip_dacsw
* Wire loads are estimates until the core is drawn. The summing nodes' and bottom plates' loads
* sit in ip_dac.
XWOP VOP VSSA cparasitic c=20f
XWON VON VSSA cparasitic c=20f

* ---- strobe gate of the nine comparators
* The far plates leave VOP and VON before the tails turn on, so no comparator's kickback reaches the
* OTA outputs that the others are still deciding on. P2C's fall and P2CB's rise are slowed to about
* 0.7 ns by their 1u-long devices, so that most of the switches' channel charge leaves on the OTA
* side. From STB at 0.6 V, P2C reaches 0.6 V in 0.67 ns and STBC in 0.89 ns at tt (ff_hot 0.65 and
* 0.74 ns). The other devices are small, for loads of about 10 fF (18 switch gates) on P2C and P2CB
* and 12 fF (nine strobe inverters) on STBC.
* P2C = NOR(P2B, STB), the comparators' P2. It closes again from STB's fall to P2's.
XG1A P2C  P2B  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XG1B P2C  STB  VSSA VSSA sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.06p ad=0.06p ps=1.1u  pd=1.1u
XG1C G1   STB  VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XG1D P2C  P2B  G1   VDDA sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
* P2CB = NAND(P2, STBB)
XG2A P2CB P2   G2   VSSA sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XG2B G2   STBB VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XG2C P2CB P2   VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
XG2D P2CB STBB VDDA VDDA sg13_lv_pmos w=0.4u  l=1u    ng=1 as=0.14p ad=0.14p ps=1.5u  pd=1.5u
* STBC = NOR(STBB, P2C), the comparators' strobe. It rises only once P2C is below the NOR's
* threshold of about 0.5 V, where the NMOS far-plate switches (sources at 0.45 V or more) are off.
XG3A STBC STBB VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XG3B STBC P2C  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XG3C G3   P2C  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3D STBC STBB G3   VDDA sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- flash ladder and comparators
* Q(j+4) is high when VOP - VON > 75 j mV. The comparators' gates reset to VREFN, 0.2 V below VCM,
* for the PMOS pairs' headroom at ss_cold.
XLAD VREFP VREFN VSSA L4 L7 L10 L13 L16 L19 L22 L25 L28 ip_ladder
XC0 VDDA VSSA VREFN VOP VON L4 L28 P1 P1B P1E P1EB P2C P2CB STBC Q0 ip_cmp
XC1 VDDA VSSA VREFN VOP VON L7 L25 P1 P1B P1E P1EB P2C P2CB STBC Q1 ip_cmp
XC2 VDDA VSSA VREFN VOP VON L10 L22 P1 P1B P1E P1EB P2C P2CB STBC Q2 ip_cmp
XC3 VDDA VSSA VREFN VOP VON L13 L19 P1 P1B P1E P1EB P2C P2CB STBC Q3 ip_cmp
XC4 VDDA VSSA VREFN VOP VON L16 L16 P1 P1B P1E P1EB P2C P2CB STBC Q4 ip_cmp
XC5 VDDA VSSA VREFN VOP VON L19 L13 P1 P1B P1E P1EB P2C P2CB STBC Q5 ip_cmp
XC6 VDDA VSSA VREFN VOP VON L22 L10 P1 P1B P1E P1EB P2C P2CB STBC Q6 ip_cmp
XC7 VDDA VSSA VREFN VOP VON L25 L7 P1 P1B P1E P1EB P2C P2CB STBC Q7 ip_cmp
XC8 VDDA VSSA VREFN VOP VON L28 L4 P1 P1B P1E P1EB P2C P2CB STBC Q8 ip_cmp
* flash output wires
XWQ0 Q0 VSSA cparasitic c=5f
XWQ1 Q1 VSSA cparasitic c=5f
XWQ2 Q2 VSSA cparasitic c=5f
XWQ3 Q3 VSSA cparasitic c=5f
XWQ4 Q4 VSSA cparasitic c=5f
XWQ5 Q5 VSSA cparasitic c=5f
XWQ6 Q6 VSSA cparasitic c=5f
XWQ7 Q7 VSSA cparasitic c=5f
XWQ8 Q8 VSSA cparasitic c=5f
.ends adc_core
