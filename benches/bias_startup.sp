bias_startup: ip_bias start-up from a supply ramp with EN high, loaded by ip_ota's bias diodes
* VDDA ramps 0 -> {vdd} in 10 us (PWL). EN, SPEED and the phases are logic outputs powered from the
* same supply, so they ramp with it (EN through 1 kOhm); VCM (board) ramps to 0.6 V with it, as a
* reference buffered from the supply would. No .ic: the run starts from the all-zero operating point.
* ip_bias feeds a whole ip_ota in phase 1 (autozero: each input tied to its output).
* settle_us: time after the supply settles (10 us) until every bias current stays within 2% of its
* final value (mean over the last 1 us of a 50 us run). If any final current is below 50 nA the bias
* did not start: settle_us is not printed (the row then fails), and bias_off = 1 is printed instead.

VDD vdda 0 PWL(0 0 10u {vdd})
VSS vssa 0 0
VCMS vcm 0 PWL(0 0 10u 0.6)
VENI eni 0 PWL(0 0 10u {vdd})
REN eni en 1k
VSPI spi 0 PWL(0 0 10u {speed*vdd})
RSP spi spd 1k
VP1 p1 0 PWL(0 0 10u {vdd})
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 PWL(0 0 10u {vdd})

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
tran 2n 50u
meas tran f1 avg i(vs1) from=49u to=50u
meas tran f2 avg i(vs2) from=49u to=50u
meas tran f3 avg i(vs3) from=49u to=50u
meas tran f4 avg i(vs4) from=49u to=50u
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
  let settle = (ts - 10u)*1e6
  if settle < 0
    let settle = 0
  end
  echo "settle_us = $&settle"
end
.endc
.end
