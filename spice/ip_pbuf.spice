* ip_pbuf: phase buffer of initpredict: Y = A, YB = not A, crossing together.
* A comes from a logic bridge; one buffer per phase (P1, P1E, P2, STB), each output loaded by up to
* ~300 fF of switch gates and wire.
* The bridge sees one x1 inverter (IA). From its output AN two paths of three stages each run to Y
* and YB: Y through three inverters; YB through an always-on transmission gate (delay of about an
* inverter, no inversion) and two inverters. Weak cross-coupled inverters (K1, K2) tie the two
* pre-driver nodes together so that they, and so Y and YB, cross at the same time.
.subckt ip_pbuf VDDA VSSA A Y YB

* ---- input stage: x1 (inverter_delay x1 0.5u/1.0u L=0.13u: cin 2.9 fF on the bridge)
XIAN AN A VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIAP AN A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- Y path: AN -> Y1 (= A) -> Y2 (= not A) -> Y (= A)
* Y1: x1 (drives the x1 second stage, ~3 fF: inverter_delay tt x1 2 fF: 30 ps)
XY1N Y1 AN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XY1P Y1 AN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Y2: x1, drives the x3 output stage (~15 fF with the keeper): inverter_delay tt x1 10 fF: 55 ps,
* fan-out ~5, the usual taper in front of the load
XY2N Y2 Y1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XY2P Y2 Y1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output: x3 (1.5u/3u, 3 fingers): between inverter_delay x2 and x4 at 200 fF (660 / 340 ps tt,
* 1.0 ns / 0.52 ns ss_cold): ~0.7 ns at tt and ~1 ns at ss_cold on 300 fF, the ~1 ns edge asked for
XY3N Y Y2 VSSA VSSA sg13_lv_nmos w=1.8u l=0.13u ng=3 as=0.432p ad=0.432p ps=3.84u pd=3.84u
XY3P Y Y2 VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u

* ---- YB path: AN -> (TG) B1 (= not A) -> B2 (= A) -> YB (= not A)
* always-on TG, 0.5u/1u L=0.13u: ~5 kOhm (switch_ron tt tg2 wn=0.5 scale of wn=1 2.2-5.1 kOhm x2)
* on ~3 fF plus its own 2 fF: ~25 ps, about the x1 stage Y1 that it stands for
XTGN B1 VDDA AN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTGP B1 VSSA AN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* B2: x1, as Y2
XB2N B2 B1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2P B2 B1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output: x3, as Y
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
