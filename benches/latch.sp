strongarm latch alone: offset, hysteresis, kickback and decision time on MIM-held inputs
* Each input is sampled through an NMOS switch onto a 0.5 pF MIM capacitor,
* like the detector's integrating capacitors, and the latch is strobed in the
* second half of every 5 ns cycle while the gates are open. The difference is
* read on the capacitors just before each strobe, so the gates' own charge
* injection is not counted as latch offset.
* A coarse sweep (0.5 mV steps over +/-4 mV) finds the flip, and a fine sweep
* (0.05 mV steps over +/-0.6 mV around it, shifted by a quarter step) measures
* offset and hysteresis to within a step, each up and then down. A last run strobes offset +/-0.2 mV in alternate cycles for
* the decision time, then leaves both capacitors floating for four strobes to
* show the charge that each decision leaves behind.

* the detector's readings lie between its reset level (VSS) and about 0.5 V,
* so signoff runs this deck at a low and a high common mode
.param vcm=0.2
.param tc=5n
.param mode=0
.param dcenter=0
.param dmax=4m
.param dstep=0.5m
.param nstep={2*dmax/dstep}
.param dofs=0
.param dtest=0.2m
.param tfloat=1

vdd vdd 0 {vdd}
vss vss 0 0
vlatch lvdd 0 {vdd}

* input difference, changed while the gates are open
valternate alternate 0 pulse(-1 1 3.5n 100p 100p 4.9n {2*tc})
bdiff diff 0 v={mode} < 0.5 ? {dcenter} + {dmax} - {dstep}*abs((time - 2.2n)/{tc} - {nstep})
+ : {dofs} + {dtest}*v(alternate)
bsp srcp 0 v={vcm}+0.5*v(diff)
bsn srcn 0 v={vcm}-0.5*v(diff)

* sampling gates, closed from 0.3 ns to 2.1 ns of each cycle until tfloat
* Their gates swing to VDD above the common mode, as a bootstrapped switch's
* would, because a plain transmission gate at mid-supply does not settle onto
* the capacitor within the cycle at slow_cold.
vsample sample_raw 0 pulse(0 {vcm+vdd} 0.3n 30p 30p 1.77n {tc})
bsample sample 0 v=v(sample_raw)*(time < {tfloat} ? 1 : 0)
xnp srcp sample inp vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xnn srcn sample inn vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1

* integrating capacitors
xcp inp vss cap_cmim w=18.5u l=18.5u m=1
xcn inn vss cap_cmim w=18.5u l=18.5u m=1

vstrobe strobe 0 pulse(0 {vdd} 2.5n 30p 30p 2.47n {tc})
xlatch lvdd vss inp inn strobe cmp strongarm
ccmp cmp 0 5f

.option method=gear
.save v(vdd) v(inp) v(inn) v(cmp) v(strobe) v(diff) i(vlatch)

.control
set num_threads=1
set center_s = "0"
set range_s = "4m"
set step_s = "0.5m"
set nstep_s = "16"
set glitches_all = "0"
let pass = 0

while pass lt 2
  alterparam dcenter = $center_s
  alterparam dmax = $range_s
  alterparam dstep = $step_s
  reset
  let nstep = $nstep_s
  let tend = 5n*(2*nstep + 3)
  * the step limit keeps the regeneration's time error from flipping readings near the offset
  tran 100p $&tend 0 20p
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  set half_s = "$&half"
  meas tran idd avg i(vlatch) from=5n to=$&tend
  let latch_ma = -1e3*idd
  set ma_s = "$&latch_ma"
  linearize v(inp) v(inn) v(cmp) v(diff)
  let half = $half_s
  let nstep = $nstep_s

  * flips of CMP, 1 to 0 going up and 0 to 1 going down
  let flip_up = 0
  let flip_down = 0
  let found_up = 0
  let found_down = 0
  let glitches = 0
  let kick = 0
  let kick_diff = 0
  let k = 0
  let dprev = 0
  let shift = 0
  while k le 2*nstep
    let ibefore = 50*k + 24
    let iend = 50*k + 49
    let dk = 1000*(v(inp)[ibefore] - v(inn)[ibefore])
    let shift = shift + dk - 1000*v(diff)[50*k + 21]
    let ck = v(cmp)[iend] gt half
    if k le nstep
      if found_up eq 0
        if ck eq 0
          if k gt 0
            let flip_up = 0.5*(dk + dprev)
            let found_up = 1
          end
        end
      else
        if ck eq 1
          let glitches = glitches + 1
        end
      end
    else
      if found_down eq 0
        if ck eq 1
          if k gt nstep + 1
            let flip_down = 0.5*(dk + dprev)
            let found_down = 1
          end
        end
      else
        if ck eq 0
          let glitches = glitches + 1
        end
      end
    end
    let kp = 1000*(v(inp)[iend] - v(inp)[ibefore])
    let kn = 1000*(v(inn)[iend] - v(inn)[ibefore])
    if abs(kp) gt kick
      let kick = abs(kp)
    end
    if abs(kn) gt kick
      let kick = abs(kn)
    end
    if abs(kp - kn) gt kick_diff
      let kick_diff = abs(kp - kn)
    end
    let dprev = dk
    let k = k + 1
  end

  if found_up eq 0
    echo "no flip in the up sweep"
    quit 1
  end
  if found_down eq 0
    echo "no flip in the down sweep"
    quit 1
  end
  let offset = 0.5*(flip_up + flip_down)
  let hysteresis = abs(flip_up - flip_down)
  set offset_s = "$&offset"
  set hysteresis_s = "$&hysteresis"
  set flip_up_s = "$&flip_up"
  set flip_down_s = "$&flip_down"
  set kick_s = "$&kick"
  set kick_diff_s = "$&kick_diff"
  let shift = shift/(2*nstep + 1)
  set shift_s = "$&shift"
  let glitches_sum = $glitches_all + glitches
  set glitches_all = "$&glitches_sum"

  * fine sweep around the coarse flip
  let center = 1e-3*offset + 12.5u
  set center_s = "$&center"
  set range_s = "0.6m"
  set step_s = "0.05m"
  set nstep_s = "24"
  let pass = 1 + pass
end

* decision time, then four strobes on floating capacitors
* the gates' charge injection shifts the held difference from the source's,
* and with mismatch the shift exceeds the 0.2 mV either side, so it is taken off
let dofs_v = 1e-3*($offset_s - $shift_s)
set dofs_s = "$&dofs_v"
alterparam mode = 1
alterparam dofs = $dofs_s
alterparam tfloat = 52.5n
reset
tran 10p 80n
let half = $half_s
let decide = 0
let k = 2
while k le 10
  let tk = 5n*k
  let tkend = 5n*k + 4.9n
  meas tran cmp_level find v(cmp) at=$&tkend
  meas tran cmp_before find v(cmp) at=$&tk
  if (cmp_level gt half) eq (cmp_before gt half)
    echo "cmp did not toggle in cycle $&k"
    let decide = 5n
  else
    meas tran tdec trig v(strobe) val=$&half rise=1 td=$&tk targ v(cmp) val=$&half cross=1 td=$&tk
    if tdec gt decide
      let decide = tdec
    end
  end
  let k = k + 1
end
let latch_decide_ns = 1e9*decide

let drift = 0
let drift_cm = 0
let k = 11
while k le 14
  let tk = 5n*k + 2.45n
  let tk1 = tk + 5n
  meas tran p0 find v(inp) at=$&tk
  meas tran n0 find v(inn) at=$&tk
  meas tran p1 find v(inp) at=$&tk1
  meas tran n1 find v(inn) at=$&tk1
  let dd = 1000*abs((p1 - n1) - (p0 - n0))
  let dc = 1000*abs(0.5*(p1 + n1) - 0.5*(p0 + n0))
  if dd gt drift
    let drift = dd
  end
  if dc gt drift_cm
    let drift_cm = dc
  end
  let k = k + 1
end

let offset_abs = abs($offset_s)
echo "latch_offset_mv = $offset_s"
echo "latch_offset_abs_mv = $&offset_abs"
echo "latch_flip_up_mv = $flip_up_s"
echo "latch_flip_down_mv = $flip_down_s"
echo "latch_hysteresis_mv = $hysteresis_s"
echo "latch_gate_shift_mv = $shift_s"
echo "latch_glitches = $glitches_all"
echo "latch_kick_mv = $kick_s"
echo "latch_kick_diff_mv = $kick_diff_s"
echo "latch_hold_drift_mv = $&drift"
echo "latch_hold_drift_cm_mv = $&drift_cm"
echo "latch_decide_ns = $&latch_decide_ns"
echo "latch_ma = $ma_s"
.endc

.end
