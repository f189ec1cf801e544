ip_logic_cosim smoke: d_cosim loads build/cosim/ip_logic_cosim.so and the sequencer runs
* Run from the project root (make logic-test): the library path is relative to it.
* A short clock (10 ns, conversion 160 ns) with real edges; EN high; the flash inputs tied to a fixed
* in-range code (q[4:0] = 1, r in (0, 12]: c = 4), so after the hold-off of 20 conversions the logic
* tracks and LOCKED, DVALID rise at the start of conversion 21 with DOUT = 512 + 48 - 42 = 518.
* d_cosim takes a vector MSB first: inputs [q8 .. q0 en rst_n clk] = din[11:0], outputs
* [locked dvalid dout9 .. dout0 dn9 .. dn0 dp9 .. dp0 stb p2 p1e p1] = dout_v[35:0].

.param tclk = 10n
.param vd = 1.2

VCLK clk 0 PULSE(0 {vd} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
VRST rst 0 PWL(0 0 52n 0 52.3n {vd})
VEN  en  0 {vd}
VHI  hi  0 {vd}
VLO  lo  0 0

.model a2d adc_bridge(in_low = {0.3*vd} in_high = {0.7*vd})
.model d2a dac_bridge(out_low = 0 out_high = {vd})
.model dut d_cosim simulation = "build/cosim/ip_logic_cosim.so"

ain [lo lo lo lo hi hi hi hi hi en rst clk]
+   [dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 den drst dclk] a2d
adut [dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 den drst dclk]
+    [dlocked ddvalid do9 do8 do7 do6 do5 do4 do3 do2 do1 do0
+     dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+     dstb dp2 dp1e dp1] dut
aout [dp1 dp1e dp2 dstb dlocked ddvalid do9 do8 do0 dp9 dn9]
+    [p1 p1e p2 stb locked dvalid dout9 dout8 dout0 dpb9 dnb9] d2a

.control
tran 0.5n 4u
meas tran p1_rise1  when v(p1)=0.6 rise=1
meas tran p1_rise2  when v(p1)=0.6 rise=2
meas tran p1_fall1  when v(p1)=0.6 fall=1
meas tran p2_rise1  when v(p2)=0.6 rise=1
meas tran stb_rise1 when v(stb)=0.6 rise=1
meas tran stb_fall1 when v(stb)=0.6 fall=1
meas tran locked_rise when v(locked)=0.6 rise=1
meas tran dvalid_rise when v(dvalid)=0.6 rise=1
meas tran dout9_at_3u9 find v(dout9) at=3.9u
meas tran dout8_at_3u9 find v(dout8) at=3.9u
meas tran locked_at_3u9 find v(locked) at=3.9u
meas tran stb_at_3u9 find v(stb) at=3.9u
let p1_period_ns = (p1_rise2 - p1_rise1) / 1n
let p1_high_ticks = (p1_fall1 - p1_rise1) / 10n
let locked_conv = (locked_rise - p1_rise1) / 160n
echo "p1_period_ns = $&p1_period_ns"
echo "p1_high_ticks = $&p1_high_ticks"
echo "locked_conv = $&locked_conv"
.endc
.end
