* adc_core: the analog core of initpredict, its leaf cells joined (included by the decks)
.subckt adc_core VDDA VSSA VREFP VREFN VCM INP INN EN SPEED RSTN P1ND P1END P2D STBD
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8
* Logic inputs at 0 / vddd: P1ND and P1END active low, P2D, STBD, DPk = P2 and D[k],
* DNk = P2 and not D[k]. Q(j+4) = 1 when VOP - VON > 75 j mV. RSTN low holds phase 1.
* Wire loads are estimates until drawn: 20 fF on each OTA output and flash input bus, 5 fF on
* each flash output; the summing nodes' and bottom plates' loads sit in ip_dac.

* ---- phase buffers
* P1 and P1E leave on the buffers' YB, so RSTN low gives phase 1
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
XWOP VOP VSSA cparasitic c=20f
XWON VON VSSA cparasitic c=20f
* ---- flash: ladder and nine comparators, threshold 75 j mV
XLAD VREFP VREFN VSSA L4 L7 L10 L13 L16 L19 L22 L25 L28 ip_ladder
XC0 VDDA VSSA VCM VOP VON L4 L28 P1 P1B P1E P1EB P2 P2B STB Q0 ip_cmp
XC1 VDDA VSSA VCM VOP VON L7 L25 P1 P1B P1E P1EB P2 P2B STB Q1 ip_cmp
XC2 VDDA VSSA VCM VOP VON L10 L22 P1 P1B P1E P1EB P2 P2B STB Q2 ip_cmp
XC3 VDDA VSSA VCM VOP VON L13 L19 P1 P1B P1E P1EB P2 P2B STB Q3 ip_cmp
XC4 VDDA VSSA VCM VOP VON L16 L16 P1 P1B P1E P1EB P2 P2B STB Q4 ip_cmp
XC5 VDDA VSSA VCM VOP VON L19 L13 P1 P1B P1E P1EB P2 P2B STB Q5 ip_cmp
XC6 VDDA VSSA VCM VOP VON L22 L10 P1 P1B P1E P1EB P2 P2B STB Q6 ip_cmp
XC7 VDDA VSSA VCM VOP VON L25 L7 P1 P1B P1E P1EB P2 P2B STB Q7 ip_cmp
XC8 VDDA VSSA VCM VOP VON L28 L4 P1 P1B P1E P1EB P2 P2B STB Q8 ip_cmp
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
