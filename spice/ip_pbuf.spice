* ip_pbuf: phase buffer of initpredict, Y = A and G, YB its complement, crossing together
.subckt ip_pbuf VDDA VSSA A G Y YB
* G is the core's reset. While it is low every buffer's Y is low, whatever the logic drives, so the
* core sits in phase 1 with P1 and P1E taken from YB.

* ---- input NAND2
* x1 sizes with the NMOS stack doubled to 1u, 3.9 fF on A
XIAN AN A  NS  VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.17p ps=2.68u pd=1.68u
XIGN NS G  VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.17p ad=0.34p ps=1.68u pd=2.68u
XIAP AN A  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIGP AN G  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Y path, three inverters
* Y1: x1 into the 3 fF of the next x1, 30 ps
XY1N Y1 AN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XY1P Y1 AN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Y2: x1 into the x3 stage and keeper, 15 fF, 55 ps, a fan-out of 5
XY2N Y2 Y1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XY2P Y2 Y1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output: x3, an edge of 0.67 ns at tt and 0.98 ns at ss_cold on 300 fF, for the 1 ns asked
* The NMOS is 1.8u, not 1.5u, because the pull-down is the slower edge: Y-YB skew 33 ps at ss_cold,
* against 70 ps with 1.5u.
XY3N Y Y2 VSSA VSSA sg13_lv_nmos w=1.8u l=0.13u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u
XY3P Y Y2 VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* ---- YB path, a transmission gate and two inverters
* always-on TG in place of Y1's delay, 2 to 5 kOhm on 8 fF, 25 ps
XTGN B1 VDDA AN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTGP B1 VSSA AN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* B2: x1 as Y2
XB2N B2 B1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2P B2 B1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output: x3 as Y
XB3N YB B2 VSSA VSSA sg13_lv_nmos w=1.8u l=0.13u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u
XB3P YB B2 VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* ---- skew keepers, Y2 to B2 and back
* Minimum inverters, about a third of the x1 drivers' strength, so that they pull the late node along
* without fighting the early one to a stall.
XK1N B2 Y2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK1P B2 Y2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK2N Y2 B2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK2P Y2 B2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ip_pbuf
