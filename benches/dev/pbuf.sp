pbuf: ip_pbuf edges, skew and power on 300 fF a side
* A from a logic-bridge-like source: 0 .. vddd with 0.3 ns edges through 1 kOhm, high for 7 ticks
* of a 1 us conversion (P1 in fast mode). Y and YB loaded with CL each (gates + wire).
* Figures: 10-90 % edges of Y and YB, A-to-Y delay, skew of the Y/YB crossings at VDD/2 on both
* edges, and mean VDDA power at 1 MS/s (one phase, both outputs).
.param cl = 300f
.param tick = 62.5n
.param tconv = {16*tick}
VDD vdda 0 {vdd}
VA ai 0 PULSE(0 {vddd} {0.5*tick} 0.3n 0.3n {7*tick} {tconv})
RA ai a 1k
XDUT vdda 0 a vdda y yb ip_pbuf
CY y 0 {cl}
CYB yb 0 {cl}
.csparam vdc = {vdd}
.csparam vdl = {vddd}
.control
tran 20p 3u
let v10 = 0.1*vdc
let v90 = 0.9*vdc
let vh = 0.5*vdc
let vhl = 0.5*vdl
meas tran tr_y  TRIG v(y) VAL=$&v10 RISE=2 TARG v(y) VAL=$&v90 RISE=2
meas tran tf_y  TRIG v(y) VAL=$&v90 FALL=2 TARG v(y) VAL=$&v10 FALL=2
meas tran tr_yb TRIG v(yb) VAL=$&v10 RISE=2 TARG v(yb) VAL=$&v90 RISE=2
meas tran tf_yb TRIG v(yb) VAL=$&v90 FALL=2 TARG v(yb) VAL=$&v10 FALL=2
meas tran td_r TRIG v(a) VAL=$&vhl RISE=2 TARG v(y) VAL=$&vh RISE=2
meas tran td_f TRIG v(a) VAL=$&vhl FALL=2 TARG v(y) VAL=$&vh FALL=2
meas tran t_yr  WHEN v(y)=$&vh RISE=2
meas tran t_ybf WHEN v(yb)=$&vh FALL=2
meas tran t_yf  WHEN v(y)=$&vh FALL=2
meas tran t_ybr WHEN v(yb)=$&vh RISE=2
meas tran qdd INTEG i(VDD) FROM=1u TO=3u
let edge_rise_ns = 1e9*max(tr_y, tf_yb)
let edge_fall_ns = 1e9*max(tf_y, tr_yb)
let delay_ns = 1e9*max(td_r, td_f)
let skew_a = 1e12*abs(t_yr - t_ybf)
let skew_b = 1e12*abs(t_yf - t_ybr)
let skew_ps = max(skew_a, skew_b)
let p_uw = -1e6*qdd*vdc/2u
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
echo "delay_ns = $&delay_ns"
echo "skew_rise_ps = $&skew_a"
echo "skew_fall_ps = $&skew_b"
echo "skew_ps = $&skew_ps"
echo "p_uw = $&p_uw"
.endc
.end
