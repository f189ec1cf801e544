* ip_pbuf: phase buffer of initpredict, Y = A and G, YB its complement, crossing together
.subckt ip_pbuf VDDA VSSA A G Y YB
* G is the core's own reset (RST_N): while it is low every buffer's Y is low whatever the logic
* drives, so the core sits in phase 1 at the operating point (P1 and P1E take their buffer's YB).

* ---- input stage: NAND2 (x1 inverter_delay sizes, NMOS stack doubled: 1u each, cin 3.9 fF on A)
XIAN AN A  NS  VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.17p ps=2.68u pd=1.68u
XIGN NS G  VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.17p ad=0.34p ps=1.68u pd=2.68u
XIAP AN A  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIGP AN G  VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Y path: AN -> Y1 (= A) -> Y2 (= not A) -> Y (= A)
* Y1: x1 (drives the x1 second stage, ~3 fF: inverter_delay tt x1 2 fF: 30 ps)
XY1N Y1 AN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XY1P Y1 AN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Y2: x1, drives the x3 output stage (~15 fF with the keeper): inverter_delay tt x1 10 fF: 55 ps,
* fan-out ~5, the usual taper in front of the load
XY2N Y2 Y1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XY2P Y2 Y1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output: x3 (3 fingers; PMOS 3u, NMOS 1.8u): between inverter_delay x2 and x4 at 200 fF (660 / 340
* ps tt, 1.0 / 0.52 ns ss_cold): 0.67 ns at tt, 0.98 ns at ss_cold on 300 fF (bench pbuf), the ~1 ns
* edge asked for. NMOS 1.8u, not 1.5u: inverter_delay x2 200 fF tphl/tplh = 362/332 ps tt, 574/509
* ps ss_cold, the pull-down is the slower edge; with 1.5u the falling output lagged (Y/YB skew 34 ps
* tt, 70 ps ss_cold), with 1.8u it is 29 / 33 ps.
XY3N Y Y2 VSSA VSSA sg13_lv_nmos w=1.8u l=0.13u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u
XY3P Y Y2 VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* ---- YB path: AN -> (TG) B1 (= not A) -> B2 (= A) -> YB (= not A)
* always-on TG, 1u/2u L=0.13u: switch_ron tt tg2 wn=1 wp=2 l=0.13: 2.2 / 5.1 / 2.4 kOhm over the
* swing, on ~3 fF plus its own ~5 fF: ~25 ps, about the x1 stage Y1 that it stands for (0.5u/1u gave
* the same skew within 1 ps: the keepers align B2 with Y2 either way)
XTGN B1 VDDA AN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTGP B1 VSSA AN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* B2: x1, as Y2
XB2N B2 B1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2P B2 B1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output: x3 (PMOS 3u, NMOS 1.8u), as Y
XB3N YB B2 VSSA VSSA sg13_lv_nmos w=1.8u l=0.13u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u
XB3P YB B2 VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* ---- skew keepers: minimum inverters Y2 -> B2 and B2 -> Y2, about a third of the x1 drivers'
* strength (0.3u/0.3u against 0.5u/1.0u), so they pull the late node along without fighting the
* early one to a stall
XK1N B2 Y2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK1P B2 Y2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK2N Y2 B2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK2P Y2 B2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ip_pbuf
