bias_enable: ip_bias settling after EN rises, loaded by ip_ota's bias diodes

* ---- supplies and board reference
VDD vdda 0 {vdd}
VSS vssa 0 0
VCMS vcm 0 0.6

* ---- logic pins: EN and RSTN rise together at 1 us, 0.3 ns edges through 1 kOhm
VENI eni 0 PWL(0 0 1u 0 1.0003u {vdd})
REN eni en 1k
VRSI rsi 0 PWL(0 0 1u 0 1.0003u {vdd})
RRS rsi rstn 1k
VSPI spi 0 {speed*vdd}
RSP spi spd 1k

* ---- OTA in phase 1 (autozero: each input on its output)
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}

* ---- bias, current sense in each output, OTA as load
XB vdda vssa en spd bn cn bp cp ip_bias
VS1 bn ibn 0
VS2 cn icn 0
VS3 ibp bp 0
VS4 icp cp 0
XO vdda vssa von vop vop von vcm p1 p1b p2 p2b ibn icn ibp icp rstn ip_ota

.option method=gear
.save i(vdd) i(vs1) i(vs2) i(vs3) i(vs4)

.control
tran 2n 40u 0 20n
meas tran ioff find i(vdd) at=0.9u
let i_off_na = -1e9*ioff
echo "i_off_na = $&i_off_na"

* final currents, last 1 us
meas tran f1 avg i(vs1) from=39u to=40u
meas tran f2 avg i(vs2) from=39u to=40u
meas tran f3 avg i(vs3) from=39u to=40u
meas tran f4 avg i(vs4) from=39u to=40u
let fmin = (f1 lt f2)*f1 + (f1 ge f2)*f2
let fmin = (fmin lt f3)*fmin + (fmin ge f3)*f3
let fmin = (fmin lt f4)*fmin + (fmin ge f4)*f4
let ibn_ua = 1e6*f1
let icn_ua = 1e6*f2
let ibp_ua = 1e6*f3
let icp_ua = 1e6*f4
echo "ibn_ua = $&ibn_ua"
echo "icn_ua = $&icn_ua"
echo "ibp_ua = $&ibp_ua"
echo "icp_ua = $&icp_ua"

* worst relative error of the four
let e1 = abs(i(vs1)/f1 - 1)
let e2 = abs(i(vs2)/f2 - 1)
let e3 = abs(i(vs3)/f3 - 1)
let e4 = abs(i(vs4)/f4 - 1)
let em = (e1 gt e2)*e1 + (e1 le e2)*e2
let em = (em gt e3)*em + (em le e3)*e3
let em = (em gt e4)*em + (em le e4)*e4

* settled: the first time point after the last one outside 2 %
let tlast = vecmax((em gt 0.02)*time)
let tin = vecmin(time + 1*(time le tlast))
let settle_us = 1e6*(tin - 1u)

* A final current under 20 nA is a bias that never started (the smallest, ICN in low power at
* ss_cold, is ~80 nA); an error still above 2 % in the last 5 us leaves the final value unknown.
* Either prints no settle_us, so the row fails.
if fmin lt 20n
  echo "bias_off = 1"
else
  if tlast gt 35u
    echo "bias_unsettled = 1"
  else
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
