bank carry, codes 31 to 32 and back
* every bit toggles on this step; each finger gate must settle inside one 5 ns cycle.

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param up=1 tedge=1n

vdd vdd 0 {vdd}
va a 0 0
vb b 0 0
xbank vdd 0 a b d0 d1 d2 d3 d4 d5 capbank

* code edges, 30 ps, buffered by the standard cell
vlow c31 0 pwl 0 {up*vdd} {tedge-15p} {up*vdd} {tedge+15p} {(1-up)*vdd}
vhigh c32 0 pwl 0 {(1-up)*vdd} {tedge-15p} {(1-up)*vdd} {tedge+15p} {up*vdd}
xb0 d0 c31 vdd 0 sg13g2_buf_2
xb1 d1 c31 vdd 0 sg13g2_buf_2
xb2 d2 c31 vdd 0 sg13g2_buf_2
xb3 d3 c31 vdd 0 sg13g2_buf_2
xb4 d4 c31 vdd 0 sg13g2_buf_2
xb5 d5 c32 vdd 0 sg13g2_buf_2

.control
set num_threads=1
save v(vdd) v(xbank.gs0_0) v(xbank.gs0_1) v(xbank.gs1_0) v(xbank.gs1_1) v(xbank.gs2_0) v(xbank.gs2_1) v(xbank.gs2_2) v(xbank.gs3_0) v(xbank.gs3_1) v(xbank.gs3_2) v(xbank.gs3_3) v(xbank.gs3_4) v(xbank.gs3_5) v(xbank.gs4_0) v(xbank.gs4_1) v(xbank.gs4_2) v(xbank.gs4_3) v(xbank.gs4_4) v(xbank.gs4_5) v(xbank.gs4_6) v(xbank.gs4_7) v(xbank.gs4_8) v(xbank.gs4_9) v(xbank.gs4_10) v(xbank.gs4_11) v(xbank.gs5_0) v(xbank.gs5_1) v(xbank.gs5_2) v(xbank.gs5_3) v(xbank.gs5_4) v(xbank.gs5_5) v(xbank.gs5_6) v(xbank.gs5_7) v(xbank.gs5_8) v(xbank.gs5_9) v(xbank.gs5_10) v(xbank.gs5_11) v(xbank.gs5_12) v(xbank.gs5_13) v(xbank.gs5_14) v(xbank.gs5_15) v(xbank.gs5_16) v(xbank.gs5_17) v(xbank.gs5_18) v(xbank.gs5_19) v(xbank.gs5_20) v(xbank.gs5_21) v(xbank.gs5_22) v(xbank.gs5_23)
set gates = ( xbank.gs0_0 xbank.gs0_1 xbank.gs1_0 xbank.gs1_1 xbank.gs2_0 xbank.gs2_1 xbank.gs2_2 xbank.gs3_0 xbank.gs3_1 xbank.gs3_2 xbank.gs3_3 xbank.gs3_4 xbank.gs3_5 xbank.gs4_0 xbank.gs4_1 xbank.gs4_2 xbank.gs4_3 xbank.gs4_4 xbank.gs4_5 xbank.gs4_6 xbank.gs4_7 xbank.gs4_8 xbank.gs4_9 xbank.gs4_10 xbank.gs4_11 xbank.gs5_0 xbank.gs5_1 xbank.gs5_2 xbank.gs5_3 xbank.gs5_4 xbank.gs5_5 xbank.gs5_6 xbank.gs5_7 xbank.gs5_8 xbank.gs5_9 xbank.gs5_10 xbank.gs5_11 xbank.gs5_12 xbank.gs5_13 xbank.gs5_14 xbank.gs5_15 xbank.gs5_16 xbank.gs5_17 xbank.gs5_18 xbank.gs5_19 xbank.gs5_20 xbank.gs5_21 xbank.gs5_22 xbank.gs5_23 )
let tedge = 1e-9

* 31 to 32
alterparam up = 1
reset
tran 5p 6n
let vsup = v(vdd)[0]
let worst = 0
foreach gate $gates
  let wave = v($gate)
  let fin = wave[length(wave)-1]
  let band = (wave gt fin + 0.05*vsup) or (wave lt fin - 0.05*vsup)
  let last = vecmax(band*time)
  if last > worst
    let worst = last
  end
end
let settle = (worst - tedge)*1e9
echo "carry_up_settle_ns = $&settle"

* 32 to 31
alterparam up = 0
reset
tran 5p 6n
let vsup = v(vdd)[0]
let worst = 0
foreach gate $gates
  let wave = v($gate)
  let fin = wave[length(wave)-1]
  let band = (wave gt fin + 0.05*vsup) or (wave lt fin - 0.05*vsup)
  let last = vecmax(band*time)
  if last > worst
    let worst = last
  end
end
let settle = (worst - tedge)*1e9
echo "carry_down_settle_ns = $&settle"
.endc

.end
