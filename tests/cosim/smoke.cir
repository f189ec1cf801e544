ip_logic_cosim smoke: every input and output bit of build/cosim/ip_logic_cosim.so through d_cosim

* holdoff.inc comes from make logic-smoke, run from the root
.include build/cosim/holdoff.inc

.param vd = 1.2
.param tclk = 10n
.param tr = 0.2n
.param trel = {5.5*tclk}
.param t0 = {8*tclk}
.param nb = {2*holdoff + 14}
.param tstop = {t0 + 16*(nb + 14)*tclk}
.func tk(n, k) {t0 + (16*n + k)*tclk}
.func st(n) {t0 + (16*n + 4)*tclk}
.csparam vd = {vd}
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam trel = {trel}
.csparam holdoff = {holdoff}
.csparam nb = {nb}
.csparam tstop = {tstop}

* ---- inputs
* CLK at 100 MHz, RST_N released at tick 5.5 (conversion 0 from 8) and again in conversion nb+12
VCLK clk 0 PULSE(0 {vd} 0 {tr} {tr} {tclk/2-tr} {tclk})
VRST rstn 0 PWL(0 0 {trel} 0 {trel+tr} {vd}
+ {tk(nb+12,10.25)} {vd} {tk(nb+12,10.25)+tr} 0 {tk(nb+12,13.5)} 0 {tk(nb+12,13.5)+tr} {vd})
VEN en 0 PWL(0 {vd} {st(holdoff+12)} {vd} {st(holdoff+12)+tr} 0
+ {st(holdoff+13)} 0 {st(holdoff+13)+tr} {vd})
* qs counts the q bits set, 0 under and 9 over. It changes at tick 4, over up to holdoff+4 (the
* last at 1023) and then c = 0 to 3 between overs. EN is low in holdoff+12. Unders follow up to nb+4
* (the last at 0), then c = 4 to 7 between unders.
VQS qs 0 PWL(0 9
+ {st(holdoff+5)} 9 {st(holdoff+5)+tr} 1   {st(holdoff+6)} 1 {st(holdoff+6)+tr} 9
+ {st(holdoff+7)} 9 {st(holdoff+7)+tr} 2   {st(holdoff+8)} 2 {st(holdoff+8)+tr} 9
+ {st(holdoff+9)} 9 {st(holdoff+9)+tr} 3   {st(holdoff+10)} 3 {st(holdoff+10)+tr} 9
+ {st(holdoff+11)} 9 {st(holdoff+11)+tr} 4 {st(holdoff+13)} 4 {st(holdoff+13)+tr} 0
+ {st(nb+5)} 0 {st(nb+5)+tr} 5   {st(nb+6)} 5 {st(nb+6)+tr} 0
+ {st(nb+7)} 0 {st(nb+7)+tr} 6   {st(nb+8)} 6 {st(nb+8)+tr} 0
+ {st(nb+9)} 0 {st(nb+9)+tr} 7   {st(nb+10)} 7 {st(nb+10)+tr} 0
+ {st(nb+11)} 0 {st(nb+11)+tr} 8)
BQ0 aq0 0 V = {vd} * (v(qs) > 0.5)
BQ1 aq1 0 V = {vd} * (v(qs) > 1.5)
BQ2 aq2 0 V = {vd} * (v(qs) > 2.5)
BQ3 aq3 0 V = {vd} * (v(qs) > 3.5)
BQ4 aq4 0 V = {vd} * (v(qs) > 4.5)
BQ5 aq5 0 V = {vd} * (v(qs) > 5.5)
BQ6 aq6 0 V = {vd} * (v(qs) > 6.5)
BQ7 aq7 0 V = {vd} * (v(qs) > 7.5)
BQ8 aq8 0 V = {vd} * (v(qs) > 8.5)

* ---- the logic; digital nodes d_, each vector MSB first, outputs in the order of outputs.h
.model a2d adc_bridge(in_low = {vd/2} in_high = {vd/2} rise_delay = 10p fall_delay = 10p)
* An output never driven reads low, so each bit's low check follows its high.
.model d2a dac_bridge(out_low = 0 out_high = {vd} out_undef = 0 t_rise = 0.1n t_fall = 0.1n)
.model dut d_cosim(simulation = "build/cosim/ip_logic_cosim.so" delay = 10p)
AIN [aq8 aq7 aq6 aq5 aq4 aq3 aq2 aq1 aq0 en rstn clk]
+   [d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_en d_rstn d_clk] a2d
ADUT [d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_en d_rstn d_clk]
+    [d_ovr d_lk d_dv d_do9 d_do8 d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0
+     d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+     d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_stb d_p2 d_p1en d_p1n] dut
AOUT [d_ovr d_lk d_dv d_do9 d_do8 d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0
+     d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+     d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_stb d_p2 d_p1en d_p1n]
+    [ovr lk dv do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+     dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 stb p2 p1en p1n] d2a

.control
let tstep = tclk / 8
tran $&tstep $&tstop 0 $&tstep

* -- phase edges, ticks: conversion 1; conversion 0 after each release (P1E held from reset)
let tc1 = t0 + 16*tclk
let tr2 = t0 + (16*(nb + 12) + 13.5)*tclk
let tc2 = tr2 + 2.5*tclk
let td1 = tc1 - 0.5*tclk
meas tran e_p1_rise  when v(p1n)=0.6 fall=1 td=$&td1
meas tran e_p1e_rise when v(p1en)=0.6 fall=1 td=$&tc1
meas tran e_p1e_fall when v(p1en)=0.6 rise=1 td=$&tc1
meas tran e_p1_fall  when v(p1n)=0.6 rise=1 td=$&tc1
meas tran e_p2_rise  when v(p2)=0.6 rise=1 td=$&tc1
meas tran e_stb_rise when v(stb)=0.6 rise=1 td=$&tc1
meas tran e_stb_fall when v(stb)=0.6 fall=1 td=$&tc1
meas tran e_p2_fall  when v(p2)=0.6 fall=1 td=$&tc1
meas tran e_c0_p1e   when v(p1en)=0.6 rise=1 td=$&trel
meas tran e_c0_p1    when v(p1n)=0.6 rise=1 td=$&trel
meas tran e_r0_p1e   when v(p1en)=0.6 rise=1 td=$&tr2
meas tran e_r0_p1    when v(p1n)=0.6 rise=1 td=$&tr2
* a measurement that fails leaves its entry at -99
let e_got = vector(12) * 0 - 99
let e_got[0] = (e_p1_rise - tc1) / tclk
let e_got[1] = (e_p1e_rise - tc1) / tclk
let e_got[2] = (e_p1e_fall - tc1) / tclk
let e_got[3] = (e_p1_fall - tc1) / tclk
let e_got[4] = (e_p2_rise - tc1) / tclk
let e_got[5] = (e_stb_rise - tc1) / tclk
let e_got[6] = (e_stb_fall - tc1) / tclk
let e_got[7] = (e_p2_fall - tc1) / tclk
let e_got[8] = (e_c0_p1e - t0) / tclk
let e_got[9] = (e_c0_p1 - t0) / tclk
let e_got[10] = (e_r0_p1e - tc2) / tclk
let e_got[11] = (e_r0_p1 - tc2) / tclk
compose e_exp values 0 0.5 6.5 7 7.5 14.5 15 15.5 6.5 7 6.5 7
let nedge = 0
let i = 0
while i lt length(e_exp)
  let g = e_got[i]
  let e = e_exp[i]
  let bad = abs(g - e) gt 0.05
  let nedge = nedge + bad
  echo "edge $&i: tick $&g, expected $&e, bad $&bad"
  let i = i + 1
end
set nedge = "$&nedge"

* -- words: ctl = p1_n + 2 p1e_n + 4 p2 + 8 stb + 16 dvalid + 32 locked + 64 ovr; dp, dn, dout binary
let ctl = (v(p1n) + 2*v(p1en) + 4*v(p2) + 8*v(stb) + 16*v(dv) + 32*v(lk) + 64*v(ovr)) / vd
let dpw = (v(dp0) + 2*v(dp1) + 4*v(dp2) + 8*v(dp3) + 16*v(dp4) + 32*v(dp5) + 64*v(dp6)
+ + 128*v(dp7) + 256*v(dp8) + 512*v(dp9)) / vd
let dnw = (v(dn0) + 2*v(dn1) + 4*v(dn2) + 8*v(dn3) + 16*v(dn4) + 32*v(dn5) + 64*v(dn6)
+ + 128*v(dn7) + 256*v(dn8) + 512*v(dn9)) / vd
let dow = (v(do0) + 2*v(do1) + 4*v(do2) + 8*v(do3) + 16*v(do4) + 32*v(do5) + 64*v(do6)
+ + 128*v(do7) + 256*v(do8) + 512*v(do9)) / vd
linearize ctl dpw dnw dow

* -- checks at conversion off + (0, holdoff, nb)[base]
* Only results free of dither are checked, and -1 marks a dithered entry. Negative entries are in
* parentheses, as compose reads "1 -1" as 1 - 1. A failed look-up leaves bad = 1.
*                   base  off   tick  ctl    dp    dn  dout
compose ck0  values    0    1   3.25    0     0     0     0 ; P1, P1E high; DP, DN low outside P2
compose ck1  values    0    1  11.25    7   512   511     0 ; P2, hold-off D = 512
compose ck2  values    0    1  14.75   15   512   511     0 ; STB
compose ck3  values    1 (-1)  11.25    7   512   511     0 ; hold-off ignores over
compose ck4  values    1    0  11.25    7   512   511     0 ; first acquisition step: over
compose ck5  values    1    1  11.25    7   768   255     0 ; +256
compose ck6  values    1    2  11.25    7   896   127     0 ; +128
compose ck7  values    1    3  11.25    7   992    31     0 ; +96, the floor
compose ck8  values    1    4  11.25    7  1023     0     0 ; +96, clamped; over at 1023
compose ck9  values    1    5   3.25   80     0     0  1023 ; beyond full scale: DVALID, OVR
compose ck10 values    1    5  11.25   87  1023     0  1023 ; D stays at 1023; c = 0
compose ck11 values    1    6   3.25   48     0     0   981 ; 1023 + 0 - 42: DVALID, LOCKED
compose ck12 values    1    7  11.25    7  1023     0   981 ; over after one result: +96 (slope), clamped; DVALID, LOCKED low
compose ck13 values    1    8   3.25   48     0     0   993 ; c = 1
compose ck14 values    1    9  11.25    7  1023     0   993
compose ck15 values    1   10   3.25   48     0     0  1005 ; c = 2
compose ck16 values    1   11  11.25    7  1023     0  1005
compose ck17 values    1   12   3.25   48     0     0  1017 ; c = 3
compose ck18 values    1   12   9.25    7  (-1)  (-1)  1017 ; EN fell at tick 4: both low in the conversion
compose ck19 values    1   13   3.25    0     0     0  1017 ; EN low at the boundary
compose ck20 values    2 (-1)  11.25    7   512   511  1017 ; hold-off after EN ignores under
compose ck21 values    2    0  11.25    7   512   511  1017 ; first acquisition step: under
compose ck22 values    2    1  11.25    7   256   767  1017 ; -256
compose ck23 values    2    2  11.25    7   128   895  1017 ; -128
compose ck24 values    2    3  11.25    7    32   991  1017 ; -96, the floor
compose ck25 values    2    4  11.25    7     0  1023  1017 ; -96: 0; under at 0
compose ck26 values    2    5   3.25   80     0     0     0 ; beyond full scale: DVALID, OVR
compose ck27 values    2    5  11.25   87     0  1023     0 ; D stays at 0; c = 4
compose ck28 values    2    6   3.25   48     0     0     6 ; 0 + 48 - 42
compose ck29 values    2    7  11.25    7     0  1023     6 ; under after one result: -96 (slope), clamped; DVALID, LOCKED low
compose ck30 values    2    8   3.25   48     0     0    18 ; c = 5
compose ck31 values    2   10   3.25   48     0     0    30 ; c = 6
compose ck32 values    2   12   3.25   48     0     0    42 ; c = 7
compose ck33 values    2   12  12.25    0     0     0     0 ; RST_N low from tick 10.25: all 37 low
compose ck34 values    2   13  11.25    7   512   511     0 ; released at 13.5: conversion 0 from 16
let nchk = 35
let nbad = 0
let i = 0
while i lt nchk
  unlet row g_ctl g_dp g_dn g_do
  let bad = 1
  let row = ck$&i
  let n = row[1] + holdoff*(row[0] eq 1) + nb*(row[0] eq 2)
  let tick = row[2]
  let k = floor((t0 + (16*n + tick)*tclk) / tstep + 0.5)
  let g_ctl = ctl[k]
  let g_dp = dpw[k]
  let g_dn = dnw[k]
  let g_do = dow[k]
  let e_ctl = row[3]
  let e_dp = row[4]
  let e_dn = row[5]
  let e_do = row[6]
  let bad = abs(g_ctl - e_ctl) gt 0.25
  let bad = bad or (e_dp ge 0 and abs(g_dp - e_dp) gt 0.25)
  let bad = bad or (e_dn ge 0 and abs(g_dn - e_dn) gt 0.25)
  let bad = bad or (e_do ge 0 and abs(g_do - e_do) gt 0.25)
  let nbad = nbad + bad
  echo "check $&i: conv $&n tick $&tick: ctl $&g_ctl ($&e_ctl) dp $&g_dp ($&e_dp) dn $&g_dn ($&e_dn) dout $&g_do ($&e_do) bad $&bad"
  let i = i + 1
end
echo "smoke_checks = $&nchk"
echo "smoke_check_fails = $&nbad"
echo "smoke_edge_fails = $nedge"
let smoke_pass = (nbad eq 0) and ($nedge eq 0)
echo "smoke_pass = $&smoke_pass"
.endc
.end
