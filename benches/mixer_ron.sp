mixer switch on-resistance

* phase LO0 closed, every baseband node held at VCM
vss vss 0 0
vcm vcm 0 {vdd/3}
vrfp rfp 0 dc {vdd/3} ac 1
vrfn rfn 0 dc {vdd/3}
vlo0 lo0 0 {vdd}
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0
vbip bip vcm 0
vbin bin vcm 0
vbqp bqp vcm 0
vbqn bqn vcm 0

xmix vss rfp rfn lo0 lo90 lo180 lo270 bip bin bqp bqn vcm mixer

* 1 MHz keeps the switch capacitance out of the reading
.control
set num_threads=1
save v(xmix.rfip) i(vbip)
ac lin 1 1meg 1meg
let ron = real(v(xmix.rfip) / i(vbip))
if ron > 0
  echo mixer_ron_ohm = $&ron
else
  echo measurement failed
end
.endc
.end
