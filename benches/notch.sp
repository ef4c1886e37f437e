notch of the lnta with bond wire and bank
* outputs: 150 fF plus 1 kohm to a mid-supply source stand in for the mixer and detector.
* the figures are repeated with the outputs at ac ground (suffix _gnd); gm is taken that way.

.param code=0 wire=1 rload=1k lbond=1.5n rbond=1.885

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vload vl 0 {vdd/2}
ibias vdd ib 50u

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
xbank vdd 0 bwn xn d0 d1 d2 d3 d4 d5 capbank

vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* output loads, current sensed by the zero-volt sources
vop outp lp 0
von outn ln 0
rlp lp vl {rload}
rln ln vl {rload}
clp lp 0 150f
cln ln 0 150f

.control
set num_threads=1
save i(vop) i(von) v(xp) v(xn) v(inp) v(inn)

* notch_cm_db compares |i_p + i_n| with |i_p - i_n| at 3 GHz

* bench load
alterparam rload = 1k
alterparam wire = 1
set best = 1e30
set bestcode = -1
let c = 0
while c < 64
  alterparam code = $&c
  reset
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
echo "notch_code = $bestcode"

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

alterparam wire = 0
reset
ac lin 3 1e9 3e9
let vin = v(inp) - v(inn)
let ido = mag((i(vop) - i(von))/vin)
let rejection = 20*log10(ido[2]/$gt3)
let cm = 20*log10($gc3/$gt3)
let loss = 20*log10(ido[0]/$gt1)
let hrr3 = 9.5 + 20*log10($gt1/ido[0]) - 20*log10($gt3/ido[2])
echo "notch_rejection_db = $&rejection"
echo "notch_cm_db = $&cm"
echo "loss_ac_db = $&loss"
echo "hrr3_ac_db = $&hrr3"
destroy all

* outputs at ac ground, as the mixer and TIA present them
alterparam rload = 1m
alterparam wire = 1
set best = 1e30
set bestcode = -1
let c = 0
while c < 64
  alterparam code = $&c
  reset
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
alterparam rload = 1m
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
