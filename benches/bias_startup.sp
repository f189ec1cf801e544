bias_startup: ip_bias start-up from a supply ramp with EN high, loaded by ip_ota's bias diodes

* One bias cell and its OTA load on their own supply. The board's VCM and the logic pins (EN, SPEED,
* phase 1) ramp with the supply; RSTN is a power-on reset released 0.3 ns after the ramp ends.
.subckt ramp_case vss tr=1u fast=1
VDD vdda vss PWL(0 0 {tr} {vdd})
VCM vcm vss PWL(0 0 {tr} 0.6)
VEN eni vss PWL(0 0 {tr} {vdd})
REN eni en 1k
VSP spi vss PWL(0 0 {tr} {fast*vdd})
RSP spi spd 1k
VRS rsi vss PWL(0 0 {tr} 0 {tr + 0.3n} {vdd})
RRS rsi rstn 1k
VP1 p1 vss PWL(0 0 {tr} {vdd})
XB vdda vss en spd bn cn bp cp ip_bias
VS1 bn ibn 0
VS2 cn icn 0
VS3 ibp bp 0
VS4 icp cp 0
XO vdda vss von vop vop von vcm p1 vss vss p1 ibn icn ibp icp rstn ip_ota
.ends ramp_case

* ---- 0.1 us ramp (a power switch) and 1 ms ramp (a slow regulator), each mode
X1 0 ramp_case tr=0.1u fast=1
X2 0 ramp_case tr=0.1u fast=0
X3 0 ramp_case tr=1m fast=1
X4 0 ramp_case tr=1m fast=0

.option method=gear

.control
tran 0.1u 1.04m 0 0.5u
let settle_us = 0
let tlast_max = 0
let fmin = 1
let cases = 0
foreach k 1 2 3 4
  let tramp = ($k le 2)*0.1u + ($k gt 2)*1m

  * final currents, last 1 us (a failed measure would keep the last case's value)
  unlet fa fb fc fd settle tlast
  meas tran fa avg i(v.x{$k}.vs1) from=1.039m to=1.04m
  meas tran fb avg i(v.x{$k}.vs2) from=1.039m to=1.04m
  meas tran fc avg i(v.x{$k}.vs3) from=1.039m to=1.04m
  meas tran fd avg i(v.x{$k}.vs4) from=1.039m to=1.04m
  let fmin = (fmin lt fa)*fmin + (fmin ge fa)*fa
  let fmin = (fmin lt fb)*fmin + (fmin ge fb)*fb
  let fmin = (fmin lt fc)*fmin + (fmin ge fc)*fc
  let fmin = (fmin lt fd)*fmin + (fmin ge fd)*fd

  * worst relative error of the four
  let ea = abs(i(v.x{$k}.vs1)/fa - 1)
  let eb = abs(i(v.x{$k}.vs2)/fb - 1)
  let ec = abs(i(v.x{$k}.vs3)/fc - 1)
  let ed = abs(i(v.x{$k}.vs4)/fd - 1)
  let em = (ea gt eb)*ea + (ea le eb)*eb
  let em = (em gt ec)*em + (em le ec)*ec
  let em = (em gt ed)*em + (em le ed)*ed

  * settled: the first time point after the last one outside 2 %, from the end of the ramp
  let tlast = vecmax((em gt 0.02)*time)
  let tin = vecmin(time + 1*(time le tlast))
  let settle = 1e6*(tin - tramp)
  let settle = (settle gt 0)*settle
  echo "settle_{$k}_us = $&settle"
  let settle_us = (settle_us gt settle)*settle_us + (settle_us le settle)*settle
  let tlast_max = (tlast_max gt tlast)*tlast_max + (tlast_max le tlast)*tlast
  let cases = cases + (settle ge 0)
end

* A final current under 20 nA is a core that never started; an error still above 2 % in the last
* 5 us leaves the final value unknown; a case whose figure could not be computed is not counted.
* Each prints no settle_us, so the row fails.
let ok = (cases eq 4)*(fmin ge 20n)*(tlast_max le 1.035m)
if fmin lt 20n
  echo "bias_off = 1"
end
if tlast_max gt 1.035m
  echo "bias_unsettled = 1"
end
if ok eq 1
  echo "settle_us = $&settle_us"
else
  echo "cases_measured = $&cases"
end
.endc
.end
