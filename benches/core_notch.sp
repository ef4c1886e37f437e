notch of the extracted core behind the bond wire, loaded by the mixer and the detector
* calibration: LO held low, detector on; the code is the least differential output voltage at 3 GHz.
* At that code the differential output current is compared with the bond wire lifted.

.param code=0 wire=1 lbond=1.5n rbond=1.885

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 50u
xbias vdd 0 iref vdd ib iboi iboq ibdet vcm vmid vrng bias

* source, 50 ohm a side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

xcore vdd 0 inp inn outp outn bwp bwn ib vmid d0 d1 d2 d3 d4 d5 0 core

* bond wire (Q of 15 at 3 GHz) and pads
lbw bwp bwl {lbond}
rbw bwl bwn {wire > 0.5 ? rbond : 1e12}
cbw bwp bwn {wire > 0.5 ? 30f : 1e-18}
cpadp bwp 0 100f
cpadn bwn 0 100f

vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* loads: the mixer into both TIAs and the detector
vop outp lp 0
von outn ln 0
rlo0 lo0 lo0s 25
vlo0 lo0s 0 0
rlo90 lo90 lo90s 25
vlo90 lo90s 0 0
rlo180 lo180 lo180s 25
vlo180 lo180s 0 0
rlo270 lo270 lo270s 25
vlo270 lo270s 0 0
xmix 0 lp ln lo0 lo90 lo180 lo270 bip bin bqp bqn vcm mixer
xtiai vdd 0 bip bin oip oin vcm iboi tia
xtiaq vdd 0 bqp bqn oqp oqn vcm iboq tia
clip oip 0 1p
clin oin 0 1p
clqp oqp 0 1p
clqn oqn 0 1p
ven en 0 {vdd}
vdrst det_rst 0 0
vdint det_int 0 0
vdsel det_sel 0 0
vdpreset det_preset 0 0
vdaz det_az 0 0
vdclamp det_clamp 0 0
xdet vdd 0 lp ln en det_rst det_int det_sel det_preset det_az vrng va vb ibdet det_clamp detector

* wire loads outside the core, as in the top level
xw_outp lp 0 cparasitic c=25f
xw_outn ln 0 cparasitic c=25f
xw_bwp bwp 0 cparasitic c=15f
xw_bwn bwn 0 cparasitic c=15f

.include $ROOT/design/tia.spice

.control
set num_threads=1
* no operating point of the extracted core converges without gmin stepping, so the direct attempt is skipped
option method=gear noopiter

* calibration: least differential output voltage at 3 GHz
set best = 1e30
set bestcode = -1
let c = 0
while c < 64
  alterparam code = $&c
  reset
  ac lin 1 3e9 3e9
  let vdiff = mag(v(outp) - v(outn))
  if vdiff < $best
    set best = $&vdiff
    set bestcode = $&c
  end
  destroy all
  let c = c + 1
end
if $bestcode < 0
  echo "no code found"
  quit 1
end
echo "core_notch_code = $bestcode"

* tuned against the wire lifted
alterparam wire = 1
alterparam code = $bestcode
reset
ac lin 3 1e9 3e9
let vin = v(inp) - v(inn)
let gdt = mag((i(vop) - i(von))/vin)
let gct = mag((i(vop) + i(von))/vin)
let gt1 = gdt[0]
let gt3 = gdt[2]
let gc3 = gct[2]
set gt1 = $&gt1
set gt3 = $&gt3
set gc3 = $&gc3
destroy all

alterparam wire = 0
reset
ac lin 3 1e9 3e9
let vin = v(inp) - v(inn)
let ido = mag((i(vop) - i(von))/vin)
let rejection = 20*log10(ido[2]/$gt3)
let cm = 20*log10($gc3/$gt3)
let hrr3 = 9.5 + 20*log10($gt1/ido[0]) - 20*log10($gt3/ido[2])
echo "core_notch_rejection_db = $&rejection"
echo "core_notch_cm_db = $&cm"
echo "core_hrr3_ac_db = $&hrr3"
.endc

.end
