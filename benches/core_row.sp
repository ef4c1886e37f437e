notch of the extracted core alone behind the bond wire, outputs at ac ground
* Only drawn cells may carry a row of the core's configuration, so the bias, the mixer and the
* TIAs are bench sources here: 50 uA into IB, VMID at half the supply, and the outputs held at
* half the supply through 1 mohm, as the mixer's closed switches and the TIAs' virtual ground hold them.
* The code of least 3 GHz output current is found in passes (every eighth code, then every second
* code within six, then the neighbours), because each operating point of the extracted core takes seconds.

.param code=0 wire=1 lbond=1.5n rbond=1.885

vdd vdd 0 {vdd}
iib vdd ib 50u
vmid vmid 0 {vdd/2}
vl vl 0 {vdd/2}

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

* outputs, current sensed by the zero-volt sources
vop outp lp 0
von outn ln 0
rlp lp vl 1m
rln ln vl 1m

.control
set num_threads=1
* no operating point of the extracted core converges without gmin stepping, so the direct attempt is skipped
option method=gear noopiter
save i(vop) i(von) v(inp) v(inn)

set best = 1e30
set bestcode = -1
let low = 3
let high = 63
let step = 8
let span = 6
while step >= 1
  let c = low
  while c <= high
    alterparam code = $&c
    reset
    ac lin 1 3e9 3e9
    let idiff = mag(i(vop) - i(von))
    if idiff < $best
      set best = $&idiff
      set bestcode = $&c
    end
    destroy all
    let c = c + step
  end
  if $bestcode < 0
    echo "no code found"
    quit 1
  end
  if step > 2
    let step = step/4
  else
    let step = step/2
  end
  let low = $bestcode - span
  let high = $bestcode + span
  if low < 0
    let low = 0
  end
  if high > 63
    let high = 63
  end
  let span = 1
end
echo "core_row_code = $bestcode"

* tuned against the wire lifted
alterparam wire = 1
alterparam code = $bestcode
reset
ac lin 3 1e9 3e9
let vin = v(inp) - v(inn)
let gdt = mag((i(vop) - i(von))/vin)
let gt1 = gdt[0]
let gt3 = gdt[2]
set gt1 = $&gt1
set gt3 = $&gt3
destroy all

alterparam wire = 0
reset
ac lin 3 1e9 3e9
let vin = v(inp) - v(inn)
let ido = mag((i(vop) - i(von))/vin)
let rejection = 20*log10(ido[2]/$gt3)
let loss = 20*log10(ido[0]/$gt1)
let hrr3 = 9.5 + 20*log10($gt1/ido[0]) - 20*log10($gt3/ido[2])
echo "core_rejection_db = $&rejection"
echo "core_loss_ac_db = $&loss"
echo "core_hrr3_ac_db = $&hrr3"
.endc

.end
