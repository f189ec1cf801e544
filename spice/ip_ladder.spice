* ip_ladder: the flash's threshold ladder of initpredict
.subckt ip_ladder VREFP VREFN VSSA L4 L7 L10 L13 L16 L19 L22 L25 L28
* 32 units of 12.5 mV, node Lk k units above VREFN. Comparator j takes L(16+3j) - L(16-3j) = 75 j mV.
* 1u x 24u: 6.25 kOhm, 2.0 uA from the reference, 0.3 % sheet mismatch a unit, tau 3.5 ns at L16
XR1 N1 VREFN VSSA rppd w=1u l=24u b=0
XR2 N2 N1 VSSA rppd w=1u l=24u b=0
XR3 N3 N2 VSSA rppd w=1u l=24u b=0
XR4 L4 N3 VSSA rppd w=1u l=24u b=0
XR5 N5 L4 VSSA rppd w=1u l=24u b=0
XR6 N6 N5 VSSA rppd w=1u l=24u b=0
XR7 L7 N6 VSSA rppd w=1u l=24u b=0
XR8 N8 L7 VSSA rppd w=1u l=24u b=0
XR9 N9 N8 VSSA rppd w=1u l=24u b=0
XR10 L10 N9 VSSA rppd w=1u l=24u b=0
XR11 N11 L10 VSSA rppd w=1u l=24u b=0
XR12 N12 N11 VSSA rppd w=1u l=24u b=0
XR13 L13 N12 VSSA rppd w=1u l=24u b=0
XR14 N14 L13 VSSA rppd w=1u l=24u b=0
XR15 N15 N14 VSSA rppd w=1u l=24u b=0
XR16 L16 N15 VSSA rppd w=1u l=24u b=0
XR17 N17 L16 VSSA rppd w=1u l=24u b=0
XR18 N18 N17 VSSA rppd w=1u l=24u b=0
XR19 L19 N18 VSSA rppd w=1u l=24u b=0
XR20 N20 L19 VSSA rppd w=1u l=24u b=0
XR21 N21 N20 VSSA rppd w=1u l=24u b=0
XR22 L22 N21 VSSA rppd w=1u l=24u b=0
XR23 N23 L22 VSSA rppd w=1u l=24u b=0
XR24 N24 N23 VSSA rppd w=1u l=24u b=0
XR25 L25 N24 VSSA rppd w=1u l=24u b=0
XR26 N26 L25 VSSA rppd w=1u l=24u b=0
XR27 N27 N26 VSSA rppd w=1u l=24u b=0
XR28 L28 N27 VSSA rppd w=1u l=24u b=0
XR29 N29 L28 VSSA rppd w=1u l=24u b=0
XR30 N30 N29 VSSA rppd w=1u l=24u b=0
XR31 N31 N30 VSSA rppd w=1u l=24u b=0
XR32 VREFP N31 VSSA rppd w=1u l=24u b=0
.ends ip_ladder
