tia and cmfb loop gains with the lnta and mixer at the input

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 iref 50u
xbias vdd vss iref vdd ibln iboi iboq ibdet vcm vmid vrng bias

* detector bias return, the detector is off in reception
rdet ibdet vss 10k

* lnta with the notch at mid code into the mixer
rsp inp 0 50
rsn inn 0 50
xlnta vdd vss inp inn rfp rfn bwp xn ibln vmid lnta
lbw bwp bwl 1.5n
rbw bwl bwn 1.885
cbw bwp bwn 30f
cpadp bwp 0 100f
cpadn bwn 0 100f
xbank vdd vss bwn xn vdd 0 0 0 0 vdd 0 capbank

* lnta cmfb, common-mode test current and an ac short for the sense node
icmp 0 rfp dc 0 ac 0
icmn 0 rfn dc 0 ac 0
vkill xlnta.vcms kill 0
ckill kill 0 1e-18

* lo0 high, i switches closed
rlo0 lo0 lo0s 25
vlo0 lo0s 0 {vdd}
rlo90 lo90 lo90s 25
vlo90 lo90s 0 0
rlo180 lo180 lo180s 25
vlo180 lo180s 0 0
rlo270 lo270 lo270s 25
vlo270 lo270s 0 0
xmix vss rfp rfn lo0 lo90 lo180 lo270 bip bin bqp bqn vcm mixer

* i tia opened at the ota outputs for double injection
vdda vdd vdda 0
xotai vdda vss bip bin yp yn vcm iboi ota
vzp outip yp dc 0 ac 0
vzn outin yn dc 0 ac 0
izp 0 outip dc 0 ac 0
izn 0 outin dc 0 ac 0
xneti bip bin outip outin vss tia_network
cli1 outip vss 1p
cli2 outin vss 1p

* input current for the closed-loop transimpedance
iinp 0 bip dc 0 ac 0
iinn 0 bin dc 0 ac 0

* q tia closed, its switches open
xtiaq vdd vss bqp bqn outqp outqn vcm iboq tia
clq1 outqp vss 1p
clq2 outqn vss 1p

.include $ROOT/design/tia.spice

.control
set num_threads=1
option method=gear
save v(yp) v(yn) v(outip) v(outin) v(rfp) v(rfn) i(vzp) i(vzn) i(vkill) i(vdd) i(vdda)
op
let supply_ma = -1000*i(vdd)
echo supply_ma = $&supply_ma
let ota_supply_ma = 1000*i(vdda)
echo ota_supply_ma = $&ota_supply_ma

* differential series-voltage injection
alter vzp acmag=0.5
alter vzn acmag=0.5
alter @vzn[acphase]=180
ac dec 40 100k 10g
let tv = -(v(yp) - v(yn))/(v(outip) - v(outin))

* differential shunt-current injection
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
alter @izn[acphase]=180
ac dec 40 100k 10g
let iy = -(i(vzp) - i(vzn))
let ti = -iy/(iy + 1)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac tia_ugf_hz when loop_db=0 fall=1
meas ac tia_loop_phase_deg find loop_phase at=tia_ugf_hz
if tia_ugf_hz > 0
  let tia_ugf_mhz = tia_ugf_hz/1e6
  let tia_pm_deg = 180 + tia_loop_phase_deg
  echo tia_ugf_mhz = $&tia_ugf_mhz
  echo tia_pm_deg = $&tia_pm_deg
else
  echo tia loop gain has no crossing
end

* closed-loop transimpedance, v_od over (i_inp - i_inn)
alter izp acmag=0
alter izn acmag=0
alter iinp acmag=0.5
alter iinn acmag=0.5
alter @iinn[acphase]=180
ac dec 40 100k 1g
let z_db = db(v(outip) - v(outin))
let z_low = z_db[0]
let tia_peaking_db = vecmax(z_db) - z_low
echo tia_peaking_db = $&tia_peaking_db
meas ac tia_bw_hz when z_db=z_low-3 fall=1
if tia_bw_hz > 0
  let tia_bw_mhz = tia_bw_hz/1e6
  echo tia_bw_mhz = $&tia_bw_mhz
  meas ac tia_z20_db find z_db at=20e6
  meas ac tia_z30_db find z_db at=30e6
else
  echo transimpedance has no -3 dB point
end

* lnta cmfb by blackman, t = z_open/z_closed - 1, the loop killed at its sense node
alter iinp acmag=0
alter iinn acmag=0
alter icmp acmag=1
alter icmn acmag=1
ac dec 20 1k 10g
let zcl = (v(rfp) + v(rfn))/2
alter ckill = 1
ac dec 20 1k 10g
let zol = ((v(rfp) + v(rfn))/2)/(1 - i(vkill)/2)
let loop = zol/ac4.zcl - 1
let loopmag = mag(loop)
let loopph = 180/pi*cph(loop)
meas ac lnta_ugf_hz when loopmag=1 fall=1
if lnta_ugf_hz > 0
  meas ac lnta_phase_deg find loopph at=lnta_ugf_hz
  let lnta_cmfb_pm_deg = 180 + lnta_phase_deg
  let lnta_cmfb_ugf_mhz = lnta_ugf_hz/1e6
  echo lnta_cmfb_pm_deg = $&lnta_cmfb_pm_deg
  echo lnta_cmfb_ugf_mhz = $&lnta_cmfb_ugf_mhz
else
  echo lnta cmfb loop gain has no crossing
end
alter icmp acmag=0
alter icmn acmag=0
alter ckill = 1e-18

* cmfb loops, opened inside copies of this deck with lo0 high and with every phase low
shell python3 $ROOT/benches/cmfb_loops.py
.endc
.end
