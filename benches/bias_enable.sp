bias_enable: ip_bias settling after EN rises, loaded by ip_ota's bias diodes
* ip_bias feeds a whole ip_ota (its four bias diodes are the real load) held in phase 1 (autozero:
* each input tied to its output, P1 high, P2 low). EN rises at 1 us with a 0.3 ns edge through
* 1 kOhm (a logic output); SPEED = {speed} from a logic level. 0-V sources in series with the four
* bias outputs sense the currents.
* settle_us: time after EN rises until every bias current stays within 2% of its final value (mean
* over the last 1 us of a 40 us run). If any final current is below 50 nA the bias did not start:
* settle_us is not printed (the row then fails), and bias_off = 1 is printed instead.
* Also: i_off_na, supply current of ip_bias + ip_ota with EN low (t = 0.9 us).

VDD vdda 0 {vdd}
VSS vssa 0 0
VCMS vcm 0 0.6
VENI eni 0 PULSE(0 {vdd} 1u 0.3n 0.3n 1 2)
REN eni en 1k
VSPI spi 0 {speed*vdd}
RSP spi spd 1k
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}

XB vdda vssa en spd bn cn bp cp ip_bias
VS1 bn ibn 0
VS2 cn icn 0
VS3 ibp bp 0
VS4 icp cp 0
XO vdda vssa von vop vop von vcm p1 p1b p2 p2b ibn icn ibp icp ip_ota

* Gear integration: with trapezoidal steps the capacitor currents seen by the 0-V sense sources
* ring from point to point (+-20%), which no real current does.
.option method=gear

.control
tran 2n 40u
meas tran ioff find i(vdd) at=0.9u
meas tran f1 avg i(vs1) from=39u to=40u
meas tran f2 avg i(vs2) from=39u to=40u
meas tran f3 avg i(vs3) from=39u to=40u
meas tran f4 avg i(vs4) from=39u to=40u
let ioffna = -ioff*1e9
echo "i_off_na = $&ioffna"
let fmin = f1
if f2 < fmin
  let fmin = f2
end
if f3 < fmin
  let fmin = f3
end
if f4 < fmin
  let fmin = f4
end
if fmin < 50n
  echo "bias_off = 1"
else
  let e1 = abs(i(vs1)/f1 - 1)
  let e2 = abs(i(vs2)/f2 - 1)
  let e3 = abs(i(vs3)/f3 - 1)
  let e4 = abs(i(vs4)/f4 - 1)
  let ea = (e1 gt e2)*e1 + (e1 le e2)*e2
  let eb = (e3 gt e4)*e3 + (e3 le e4)*e4
  let em = (ea gt eb)*ea + (ea le eb)*eb
  meas tran ts when em=0.02 cross=last
  let settle = (ts - 1u)*1e6
  let i1 = f1*1e6
  let i2 = f2*1e6
  let i3 = f3*1e6
  let i4 = f4*1e6
  if settle < 0
    let settle = 0
  end
  echo "settle_us = $&settle"
  echo "ibn_ua = $&i1"
  echo "icn_ua = $&i2"
  echo "ibp_ua = $&i3"
  echo "icp_ua = $&i4"
end
.endc
.end
