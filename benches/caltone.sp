lnta compression at the calibration tone
* LNTA, bond wire and bank at the calibration code, loaded as in calibration (LO held low, detector on).
* A 3 GHz tone from 100 ohm differential steps through six levels (peak differential, 10 to 300 mV),
* each held 40 ns so that the common-mode loop settles, and read over its last 10 ns; the 10 mV level
* is the small-signal reference.

.param code=0 lbond=1.5n rbond=1.885

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 50u
xbias vdd 0 iref vdd ib iboi iboq ibdet vcm vmid vrng bias

* source, 50 ohm a side; ac drive for the code search, then the tone stepped every 40 ns
vsp sp tp dc 0 ac 0.5
vsn sn tn dc 0 ac 0.5 180
btp tp 0 v = v(amp)/2*sin(2*pi*3e9*time)
btn tn 0 v = -v(amp)/2*sin(2*pi*3e9*time)
vamp amp 0 pwl(0n 10m 40n 10m 40.001n 100m 80n 100m 80.001n 150m 120n 150m
+ 120.001n 200m 160n 200m 160.001n 250m 200n 250m 200.001n 300m 240n 300m)
rsp sp inp 50
rsn sn inn 50

xlnta vdd 0 inp inn outp outn xp xn ib vmid lnta

* bond wire, pads and bank; XP is the BWP pad
lbw xp bwl {lbond}
rbw bwl bwn {rbond}
cbw xp bwn 30f
cpadp xp 0 100f
cpadn bwn 0 100f
xbank vdd 0 bwn xn d0 d1 d2 d3 d4 d5 0 capbank

vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* loads: the mixer into both TIAs, LO held low, and the detector on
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

* wire loads as in the top level
xw_outp lp 0 cparasitic c=25f
xw_outn ln 0 cparasitic c=25f
xw_bwp xp 0 cparasitic c=15f
xw_bwn bwn 0 cparasitic c=15f
xw_xn xn 0 cparasitic c=15f

.include $ROOT/design/tia.spice

* The detector's squarer gates and integrating capacitors float while the auto-zero and
* reset are open, so at slow_cold no operating point converged without a path to ground;
* 1 Tohm on every node gives them one and loads nothing at 1 or 3 GHz.
.option rshunt=1e12

.control
set num_threads=1
option method=gear

* calibration code, least differential output voltage at 3 GHz
* the code's sources are altered in place, without the reparse of alterparam and reset
let supply = @vdd[dc]
set best = 1e30
set bestcode = -1
let c = 0
while c < 64
  let b = 0
  while b < 6
    let bit = supply*(floor(c/2^b) - 2*floor(c/2^(b+1)))
    alter vd$&b dc = $&bit
    let b = b + 1
  end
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
echo "caltone_code = $bestcode"
alterparam code = $bestcode
reset

save i(vop) i(von) v(outp) v(outn) @n.xlnta.xm2p.nsg13_lv_nmos[vds] @n.xlnta.xm2p.nsg13_lv_nmos[vdss] @n.xlnta.xm2n.nsg13_lv_nmos[vds] @n.xlnta.xm2n.nsg13_lv_nmos[vdss] @n.xlnta.xm3p.nsg13_lv_pmos[vds] @n.xlnta.xm3p.nsg13_lv_pmos[vdss] @n.xlnta.xm3n.nsg13_lv_pmos[vds] @n.xlnta.xm3n.nsg13_lv_pmos[vdss] @n.xlnta.xmn1.nsg13_lv_nmos[vds] @n.xlnta.xmn1.nsg13_lv_nmos[vdss] @n.xlnta.xmn2.nsg13_lv_nmos[vds] @n.xlnta.xmn2.nsg13_lv_nmos[vdss] @n.xlnta.xmb3.nsg13_lv_nmos[vds] @n.xlnta.xmb3.nsg13_lv_nmos[vdss] @n.xlnta.xmls.nsg13_lv_nmos[vds] @n.xlnta.xmls.nsg13_lv_nmos[vdss] @n.xlnta.xmpd.nsg13_lv_pmos[vds] @n.xlnta.xmpd.nsg13_lv_pmos[vdss] @n.xlnta.xmpd2.nsg13_lv_pmos[vds] @n.xlnta.xmpd2.nsg13_lv_pmos[vdss]
tran 5p 240n
linearize i(vop) i(von) v(outp) v(outn) @n.xlnta.xm2p.nsg13_lv_nmos[vds] @n.xlnta.xm2p.nsg13_lv_nmos[vdss] @n.xlnta.xm2n.nsg13_lv_nmos[vds] @n.xlnta.xm2n.nsg13_lv_nmos[vdss] @n.xlnta.xm3p.nsg13_lv_pmos[vds] @n.xlnta.xm3p.nsg13_lv_pmos[vdss] @n.xlnta.xm3n.nsg13_lv_pmos[vds] @n.xlnta.xm3n.nsg13_lv_pmos[vdss] @n.xlnta.xmn1.nsg13_lv_nmos[vds] @n.xlnta.xmn1.nsg13_lv_nmos[vdss] @n.xlnta.xmn2.nsg13_lv_nmos[vds] @n.xlnta.xmn2.nsg13_lv_nmos[vdss] @n.xlnta.xmb3.nsg13_lv_nmos[vds] @n.xlnta.xmb3.nsg13_lv_nmos[vdss] @n.xlnta.xmls.nsg13_lv_nmos[vds] @n.xlnta.xmls.nsg13_lv_nmos[vdss] @n.xlnta.xmpd.nsg13_lv_pmos[vds] @n.xlnta.xmpd.nsg13_lv_pmos[vdss] @n.xlnta.xmpd2.nsg13_lv_pmos[vds] @n.xlnta.xmpd2.nsg13_lv_pmos[vdss]
let cs = cos(2*pi*3e9*time)
let sn = sin(2*pi*3e9*time)
compose levels values 10 100 150 200 250 300
let k = 0
let reference = 0
let cm_reference = 0
let tone = 0
let previous = 0
let previous_level = 0
while k < 6
  let t2 = 40e-9*(k + 1)
  let t1 = t2 - 10e-9
  let inwin = (time ge t1) and (time lt t2)
  let share = mean(inwin)
  let idiff = i(vop) - i(von)
  let amplitude = 2*sqrt((mean(idiff*cs*inwin)/share)^2 + (mean(idiff*sn*inwin)/share)^2)
  let level = levels[k]
  let g = amplitude/level
  let cm = 1000*mean((v(outp) + v(outn))/2*inwin)/share
  let margin = 1e3
    let m = 1000*mean((abs(@n.xlnta.xm2p.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xm2p.nsg13_lv_nmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
    let m = 1000*mean((abs(@n.xlnta.xm2n.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xm2n.nsg13_lv_nmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
    let m = 1000*mean((abs(@n.xlnta.xm3p.nsg13_lv_pmos[vds]) - abs(@n.xlnta.xm3p.nsg13_lv_pmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
    let m = 1000*mean((abs(@n.xlnta.xm3n.nsg13_lv_pmos[vds]) - abs(@n.xlnta.xm3n.nsg13_lv_pmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
    let m = 1000*mean((abs(@n.xlnta.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xmn1.nsg13_lv_nmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
    let m = 1000*mean((abs(@n.xlnta.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xmn2.nsg13_lv_nmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
    let m = 1000*mean((abs(@n.xlnta.xmb3.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xmb3.nsg13_lv_nmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
    let m = 1000*mean((abs(@n.xlnta.xmls.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xmls.nsg13_lv_nmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
    let m = 1000*mean((abs(@n.xlnta.xmpd.nsg13_lv_pmos[vds]) - abs(@n.xlnta.xmpd.nsg13_lv_pmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
    let m = 1000*mean((abs(@n.xlnta.xmpd2.nsg13_lv_pmos[vds]) - abs(@n.xlnta.xmpd2.nsg13_lv_pmos[vdss]))*inwin)/share
    if m < margin
      let margin = m
    end
  if k = 0
    let reference = g
    let cm_reference = cm
  end
  let compression = 20*log10(g/reference)
  let shift = cm - cm_reference
  let mv = level
  echo "caltone_{$&mv}_compression_db = $&compression"
  echo "caltone_{$&mv}_outcm_shift_mv = $&shift"
  echo "caltone_{$&mv}_margin_mv = $&margin"
  if k > 0 and tone = 0 and abs(compression) > 1
    let tone = previous_level + (level - previous_level)*(1 - abs(previous))/(abs(compression) - abs(previous))
  end
  let previous = compression
  let previous_level = level
  let k = k + 1
end
if tone = 0
  echo "within 1 dB up to the top level, 300 mV"
  let tone = 300
end
echo "lnta_compression_tone_mv = $&tone"
.endc

.end
