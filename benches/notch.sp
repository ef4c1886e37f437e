notch of the lnta with bond wire and bank, loaded by the mixer and the detector
* calibration: LO held low, detector on; the code is the least differential output voltage at 3 GHz,
* as the detector sees it. At that code the figures are repeated with the I switches held closed
* (suffix _mix, the load in reception) and with the outputs at ac ground (suffix _gnd, own code).
* Output currents are sensed by the zero-volt sources between the LNTA and its loads.

.param code=0 wire=1 ground=0 lohigh=0 lbond=1.5n rbond=1.885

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

xlnta vdd 0 inp inn outp outn xp xn ib vmid lnta

* bond wire, pads and bank; XP is the BWP pad
lbw xp bwl {lbond}
rbw bwl bwn {wire > 0.5 ? rbond : 1e12}
cbw xp bwn {wire > 0.5 ? 30f : 1e-18}
cpadp xp 0 100f
cpadn bwn 0 100f
xbank vdd 0 bwn xn d0 d1 d2 d3 d4 d5 0 capbank

vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* loads: the mixer into both TIAs and the detector, or ac ground
vop outp lp 0
von outn ln 0
rgp lp vl {ground > 0.5 ? 1m : 1e12}
rgn ln vl {ground > 0.5 ? 1m : 1e12}
vload vl 0 {vdd/2}
rlo0 lo0 lo0s 25
vlo0 lo0s 0 {lohigh*vdd}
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

* operating point in calibration: saturation margins and output common mode
op
let m_m2p = 1000*(abs(@n.xlnta.xm2p.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xm2p.nsg13_lv_nmos[vdss]))
let m_m2n = 1000*(abs(@n.xlnta.xm2n.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xm2n.nsg13_lv_nmos[vdss]))
let m_m1p = 1000*(abs(@n.xlnta.xm1p.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xm1p.nsg13_lv_nmos[vdss]))
let m_m1n = 1000*(abs(@n.xlnta.xm1n.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xm1n.nsg13_lv_nmos[vdss]))
let m_m3p = 1000*(abs(@n.xlnta.xm3p.nsg13_lv_pmos[vds]) - abs(@n.xlnta.xm3p.nsg13_lv_pmos[vdss]))
let m_m3n = 1000*(abs(@n.xlnta.xm3n.nsg13_lv_pmos[vds]) - abs(@n.xlnta.xm3n.nsg13_lv_pmos[vdss]))
let m_mn1 = 1000*(abs(@n.xlnta.xmn1.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xmn1.nsg13_lv_nmos[vdss]))
let m_mn2 = 1000*(abs(@n.xlnta.xmn2.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xmn2.nsg13_lv_nmos[vdss]))
let m_mb3 = 1000*(abs(@n.xlnta.xmb3.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xmb3.nsg13_lv_nmos[vdss]))
let m_mls = 1000*(abs(@n.xlnta.xmls.nsg13_lv_nmos[vds]) - abs(@n.xlnta.xmls.nsg13_lv_nmos[vdss]))
let m_mpd = 1000*(abs(@n.xlnta.xmpd.nsg13_lv_pmos[vds]) - abs(@n.xlnta.xmpd.nsg13_lv_pmos[vdss]))
let m_mpd2 = 1000*(abs(@n.xlnta.xmpd2.nsg13_lv_pmos[vds]) - abs(@n.xlnta.xmpd2.nsg13_lv_pmos[vdss]))
let m_cascode = m_m2p
if m_m2n < m_cascode
  let m_cascode = m_m2n
end
let m_pair = m_m1p
if m_m1n < m_pair
  let m_pair = m_m1n
end
let m_load = m_m3p
if m_m3n < m_load
  let m_load = m_m3n
end
let m_cmfb_pair = m_mn1
if m_mn2 < m_cmfb_pair
  let m_cmfb_pair = m_mn2
end
let m_cmfb_tail = m_mb3
let m_cmfb_shift = m_mls
let m_cmfb_diode = m_mpd
if m_mpd2 < m_cmfb_diode
  let m_cmfb_diode = m_mpd2
end
let m_min = m_cascode
if m_load < m_min
  let m_min = m_load
end
if m_cmfb_pair < m_min
  let m_min = m_cmfb_pair
end
if m_cmfb_tail < m_min
  let m_min = m_cmfb_tail
end
if m_cmfb_shift < m_min
  let m_min = m_cmfb_shift
end
if m_cmfb_diode < m_min
  let m_min = m_cmfb_diode
end
let outcm_error = 1000*((v(outp) + v(outn))/2 - v(vmid))
let gmc_op = 1000*@n.xlnta.xm2p.nsg13_lv_nmos[gm]
let gmc_other = 1000*@n.xlnta.xm2n.nsg13_lv_nmos[gm]
if gmc_other < gmc_op
  let gmc_op = gmc_other
end
let gmbc_op = 1000*(@n.xlnta.xm2p.nsg13_lv_nmos[gm] + @n.xlnta.xm2p.nsg13_lv_nmos[gmb])
echo "lnta_margin_pair_mv = $&m_pair"
echo "lnta_margin_cascode_mv = $&m_cascode"
echo "lnta_margin_load_mv = $&m_load"
echo "lnta_margin_cmfb_pair_mv = $&m_cmfb_pair"
echo "lnta_margin_cmfb_tail_mv = $&m_cmfb_tail"
echo "lnta_margin_cmfb_shift_mv = $&m_cmfb_shift"
echo "lnta_margin_cmfb_diode_mv = $&m_cmfb_diode"
echo "lnta_saturation_margin_mv = $&m_min"
echo "lnta_outcm_error_mv = $&outcm_error"
echo "cascode_gm_ms = $&gmc_op"
echo "cascode_gm_gmb_ms = $&gmbc_op"
destroy all

* calibration: least differential output voltage at 3 GHz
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
echo "notch_code = $bestcode"

* tuned against the wire lifted, in calibration and with the I switches closed
foreach lo 0 1
  alterparam lohigh = $lo
  alterparam wire = 1
  alterparam code = $bestcode
  reset
  ac lin 3 1e9 3e9
  let vin = v(inp) - v(inn)
  let gdt = mag((i(vop) - i(von))/vin)
  let gct = mag((i(vop) + i(von))/vin)
  let gvt = mag((v(outp) - v(outn))/vin)
  let gt1 = gdt[0]
  let gt3 = gdt[2]
  let gc3 = gct[2]
  let gv3 = gvt[2]
  set gt1 = $&gt1
  set gt3 = $&gt3
  set gc3 = $&gc3
  set gv3 = $&gv3
  destroy all

  alterparam wire = 0
  reset
  ac lin 3 1e9 3e9
  let vin = v(inp) - v(inn)
  let ido = mag((i(vop) - i(von))/vin)
  let rejection = 20*log10(ido[2]/$gt3)
  let cm = 20*log10($gc3/$gt3)
  let loss = 20*log10(ido[0]/$gt1)
  let hrr3 = 9.5 + 20*log10($gt1/ido[0]) - 20*log10($gt3/ido[2])
  if $lo = 0
    let vout = 1000*$gv3
    echo "notch_rejection_db = $&rejection"
    echo "notch_cm_db = $&cm"
    echo "loss_ac_db = $&loss"
    echo "hrr3_ac_db = $&hrr3"
    echo "cal_output_mv_per_v = $&vout"
  else
    echo "notch_rejection_mix_db = $&rejection"
    echo "notch_cm_mix_db = $&cm"
    echo "loss_ac_mix_db = $&loss"
    echo "hrr3_ac_mix_db = $&hrr3"
  end
  destroy all
end
alterparam lohigh = 0

* outputs at ac ground, own code
alterparam ground = 1
alterparam wire = 1
reset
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
  let idiff = mag(i(vop) - i(von))
  if idiff < $best
    set best = $&idiff
    set bestcode = $&c
  end
  destroy all
  let c = c + 1
end
if $bestcode < 0
  echo "no code found"
  quit 1
end
echo "notch_gnd_code = $bestcode"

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
let loss = 20*log10(ido[0]/$gt1)
let hrr3 = 9.5 + 20*log10($gt1/ido[0]) - 20*log10($gt3/ido[2])
echo "notch_rejection_gnd_db = $&rejection"
echo "notch_cm_gnd_db = $&cm"
echo "loss_ac_gnd_db = $&loss"
echo "hrr3_ac_gnd_db = $&hrr3"
destroy all

* transconductance with the outputs at ac ground, branch open
* gmc is the conductance into the cascode sources (gm + gmb), the output current over the X voltage
alterparam ground = 1
alterparam wire = 0
reset
ac lin 3 1e8 1e9
let vin = v(inp) - v(inn)
let gm = mag(i(vop) - i(von))/mag(vin)
let gmc = mag(i(vop) - i(von))/mag(v(xp) - v(xn))
let gm_ms = 1000*gm[2]
let gmc_ms = 1000*gmc[0]
let gmc_1g_ms = 1000*gmc[2]
echo "gm_ms = $&gm_ms"
echo "gmc_ms = $&gmc_ms"
echo "gmc_1g_ms = $&gmc_1g_ms"
.endc

.end
