array: charge gain and bit weights of the drawn DAC array alone, summing nodes held
* The extracted ip_dac (signoff puts it in place of spice/ip_dac.spice), one small-signal run a
* plate at 1 MHz: a plate stepped by 1 V drives its charge into the held summing node, and that
* current over 2 pi f is the plate's capacitance to S. Superposition gives the full scale.
* DUT A: L floats (1 Tohm), as in phase 2, so an LSB bit counts through the bridge.
* DUT B: every port held (each side's LSB plates, and MSB plates with F, by one source), for the
* L and S nodes' own loads.
*   gain        worst side: C(all ten bits) / C(F), ideal (1023/32) / 4 = 7.992
*   wp0..wp9    bit weights in LSB of that side's full scale (1023 LSB), ideal 2^k; lsbfs_p is
*               wp0 + .. + wp4, ideal 31 (L's load to ground makes it short)
*   cu_ff       one drawn unit: bit 9 over 16, with its wiring (the kit's cap_cmim alone: cmim_ff)
*   ls_ff       L-to-S coupling beyond one drawn unit (budget Cu/30 = 0.35 fF), worse side
*   lgnd_ff     L's load but its LSB plates and S: ground, VSSA, other nets (budget Cu), worse side
*   sgnd_ff     S's load but its plates, F and L

* The array has no supply: vdd only sets the bias of held nodes (vdd/2, 0.6 V at tt), which the
* ratio does not see (cmim_core has no voltage coefficient); the corners differ in MIM and temp.
.param vh = {vdd/2}
VH h 0 {vh}

* ---- A
VSPA spa 0 {vh}
VSNA sna 0 {vh}
RLPA lpa h 1e12
RLNA lna h 1e12
VFPA fpa 0 dc {vh} ac 0
VFNA fna 0 dc {vh} ac 0
VBP0 bp0 0 dc {vh} ac 0
VBP1 bp1 0 dc {vh} ac 0
VBP2 bp2 0 dc {vh} ac 0
VBP3 bp3 0 dc {vh} ac 0
VBP4 bp4 0 dc {vh} ac 0
VBP5 bp5 0 dc {vh} ac 0
VBP6 bp6 0 dc {vh} ac 0
VBP7 bp7 0 dc {vh} ac 0
VBP8 bp8 0 dc {vh} ac 0
VBP9 bp9 0 dc {vh} ac 0
VBN0 bn0 0 dc {vh} ac 0
VBN1 bn1 0 dc {vh} ac 0
VBN2 bn2 0 dc {vh} ac 0
VBN3 bn3 0 dc {vh} ac 0
VBN4 bn4 0 dc {vh} ac 0
VBN5 bn5 0 dc {vh} ac 0
VBN6 bn6 0 dc {vh} ac 0
VBN7 bn7 0 dc {vh} ac 0
VBN8 bn8 0 dc {vh} ac 0
VBN9 bn9 0 dc {vh} ac 0
XA spa sna lpa lna fpa fna bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 ip_dac

* ---- B
VSPB spb 0 dc {vh} ac 0
VSNB snb 0 dc {vh} ac 0
VLPB lpb 0 dc {vh} ac 0
VLNB lnb 0 dc {vh} ac 0
VLBP lbp 0 {vh}
VLBN lbn 0 {vh}
VMBP mbp 0 {vh}
VMBN mbn 0 {vh}
XB spb snb lpb lnb mbp mbn lbp lbp lbp lbp lbp mbp mbp mbp mbp mbp
+ lbn lbn lbn lbn lbn mbn mbn mbn mbn mbn 0 ip_dac

* ---- one unit
VREF ref 0 dc 0 ac 0
XREF ref 0 cap_cmim w=2.6u l=2.6u

.control
set noaskquit
option numdgt=7
let w2pi = 2*pi*1e6
alter vref acmag = 1
ac lin 1 1e6 1e6
let c = abs(imag(i(vref)))/w2pi
set cu = "$&c"
alter vref acmag = 0
foreach s p n
  * bits, then F: current into S of DUT A
  foreach k 0 1 2 3 4 5 6 7 8 9
    alter vb{$s}{$k} acmag = 1
    ac lin 1 1e6 1e6
    let c = abs(imag(i(vs{$s}a)))/w2pi
    set c{$s}{$k} = "$&c"
    alter vb{$s}{$k} acmag = 0
  end
  alter vf{$s}a acmag = 1
  ac lin 1 1e6 1e6
  let c = abs(imag(i(vs{$s}a)))/w2pi
  set cf{$s} = "$&c"
  alter vf{$s}a acmag = 0
  * L driven on DUT B: its whole load, the part to its own plates, the part to S
  alter vl{$s}b acmag = 1
  ac lin 1 1e6 1e6
  let cl = abs(imag(i(vl{$s}b)))/w2pi
  let cll = abs(imag(i(vlb{$s})))/w2pi
  let cls = abs(imag(i(vs{$s}b)))/w2pi
  set cl{$s} = "$&cl"
  set cll{$s} = "$&cll"
  set cls{$s} = "$&cls"
  alter vl{$s}b acmag = 0
  * S driven on DUT B: its whole load and the part to its plates and F
  alter vs{$s}b acmag = 1
  ac lin 1 1e6 1e6
  let c = abs(imag(i(vs{$s}b)))/w2pi
  let csm = abs(imag(i(vmb{$s})))/w2pi
  set cs{$s} = "$&c"
  set csm{$s} = "$&csm"
  alter vs{$s}b acmag = 0
end
* figures
let cu = $cu
let fsp = $cp0 + $cp1 + $cp2 + $cp3 + $cp4 + $cp5 + $cp6 + $cp7 + $cp8 + $cp9
let fsn = $cn0 + $cn1 + $cn2 + $cn3 + $cn4 + $cn5 + $cn6 + $cn7 + $cn8 + $cn9
let gain_p = fsp / $cfp
let gain_n = fsn / $cfn
let ideal = 1023/128
let gain = abs(gain_p - ideal) >= abs(gain_n - ideal) ? gain_p : gain_n
print gain gain_p gain_n
let wp0 = 1023 * $cp0 / fsp
let wp1 = 1023 * $cp1 / fsp
let wp2 = 1023 * $cp2 / fsp
let wp3 = 1023 * $cp3 / fsp
let wp4 = 1023 * $cp4 / fsp
let wp5 = 1023 * $cp5 / fsp
let wp6 = 1023 * $cp6 / fsp
let wp7 = 1023 * $cp7 / fsp
let wp8 = 1023 * $cp8 / fsp
let wp9 = 1023 * $cp9 / fsp
print wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wp9
let wn0 = 1023 * $cn0 / fsn
let wn1 = 1023 * $cn1 / fsn
let wn2 = 1023 * $cn2 / fsn
let wn3 = 1023 * $cn3 / fsn
let wn4 = 1023 * $cn4 / fsn
let wn5 = 1023 * $cn5 / fsn
let wn6 = 1023 * $cn6 / fsn
let wn7 = 1023 * $cn7 / fsn
let wn8 = 1023 * $cn8 / fsn
let wn9 = 1023 * $cn9 / fsn
print wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 wn9
let lsbfs_p = wp0 + wp1 + wp2 + wp3 + wp4
let cu_ff_p = $cp9 / 16 * 1e15
let ls_ff_p = $clsp * 1e15 - cu_ff_p
let lgnd_ff_p = ($clp - $cllp - $clsp) * 1e15
let sgnd_ff_p = ($csp - $csmp - $clsp) * 1e15
let lsbfs_n = wn0 + wn1 + wn2 + wn3 + wn4
let cu_ff_n = $cn9 / 16 * 1e15
let ls_ff_n = $clsn * 1e15 - cu_ff_n
let lgnd_ff_n = ($cln - $clln - $clsn) * 1e15
let sgnd_ff_n = ($csn - $csmn - $clsn) * 1e15
let cmim_ff = cu * 1e15
print lsbfs_p lsbfs_n cu_ff_p cu_ff_n cmim_ff
let ls_ff = max(ls_ff_p, ls_ff_n)
let lgnd_ff = max(lgnd_ff_p, lgnd_ff_n)
print ls_ff_p ls_ff_n lgnd_ff_p lgnd_ff_n sgnd_ff_p sgnd_ff_n ls_ff lgnd_ff
.endc
.end
