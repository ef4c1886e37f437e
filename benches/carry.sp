bank carries, codes 31 to 32 and 15 to 16 and back, with the midpoint clamp
* every bit toggles on the 31 to 32 step; each finger gate must settle inside one 5 ns cycle.
* CLAMP is high from the edge that applies the code to the middle of the settle cycle, as cal_search
* drives it, and the bank is read over the first integration cycle, which starts one cycle after the
* settle cycle starts: a 50 mV tone at 3 GHz on A (about the BWN swing with the calibration tone), B held.

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param low=31 up=1 clampon=1 probe=50m tedge=1n tcycle=5n tclamp={1.5*tcycle}
.param before={up > 0.5 ? low : low+1}
.param after={up > 0.5 ? low+1 : low}

vdd vdd 0 {vdd}
va a 0 dc 0 sin(0 {probe} 3e9)
vb b 0 0
xbank vdd 0 a b d0 d1 d2 d3 d4 d5 clamp capbank

* settled references with the new code from the start, the same probe, and the clamp pulse or none
var ar 0 dc 0 sin(0 {probe} 3e9)
vbr br 0 0
xref vdd 0 ar br s0 s1 s2 s3 s4 s5 clamp capbank
vaf af 0 dc 0 sin(0 {probe} 3e9)
vbf bf 0 0
xfree vdd 0 af bf s0 s1 s2 s3 s4 s5 0 capbank

* code and clamp edges, 30 ps, buffered by the standard cell
vc0 c0 0 pwl 0 {vdd*(floor(before/1)-2*floor(before/2))} {tedge-15p} {vdd*(floor(before/1)-2*floor(before/2))} {tedge+15p} {vdd*(floor(after/1)-2*floor(after/2))}
vc1 c1 0 pwl 0 {vdd*(floor(before/2)-2*floor(before/4))} {tedge-15p} {vdd*(floor(before/2)-2*floor(before/4))} {tedge+15p} {vdd*(floor(after/2)-2*floor(after/4))}
vc2 c2 0 pwl 0 {vdd*(floor(before/4)-2*floor(before/8))} {tedge-15p} {vdd*(floor(before/4)-2*floor(before/8))} {tedge+15p} {vdd*(floor(after/4)-2*floor(after/8))}
vc3 c3 0 pwl 0 {vdd*(floor(before/8)-2*floor(before/16))} {tedge-15p} {vdd*(floor(before/8)-2*floor(before/16))} {tedge+15p} {vdd*(floor(after/8)-2*floor(after/16))}
vc4 c4 0 pwl 0 {vdd*(floor(before/16)-2*floor(before/32))} {tedge-15p} {vdd*(floor(before/16)-2*floor(before/32))} {tedge+15p} {vdd*(floor(after/16)-2*floor(after/32))}
vc5 c5 0 pwl 0 {vdd*(floor(before/32)-2*floor(before/64))} {tedge-15p} {vdd*(floor(before/32)-2*floor(before/64))} {tedge+15p} {vdd*(floor(after/32)-2*floor(after/64))}
vcl cl 0 pwl 0 0 {tedge-15p} 0 {tedge+15p} {clampon*vdd} {tedge+tclamp-15p} {clampon*vdd} {tedge+tclamp+15p} 0
vr0 r0 0 {vdd*(floor(after/1)-2*floor(after/2))}
vr1 r1 0 {vdd*(floor(after/2)-2*floor(after/4))}
vr2 r2 0 {vdd*(floor(after/4)-2*floor(after/8))}
vr3 r3 0 {vdd*(floor(after/8)-2*floor(after/16))}
vr4 r4 0 {vdd*(floor(after/16)-2*floor(after/32))}
vr5 r5 0 {vdd*(floor(after/32)-2*floor(after/64))}
xb0 d0 c0 vdd 0 sg13g2_buf_2
xb1 d1 c1 vdd 0 sg13g2_buf_2
xb2 d2 c2 vdd 0 sg13g2_buf_2
xb3 d3 c3 vdd 0 sg13g2_buf_2
xb4 d4 c4 vdd 0 sg13g2_buf_2
xb5 d5 c5 vdd 0 sg13g2_buf_2
xbcl clamp cl vdd 0 sg13g2_buf_2
xs0 s0 r0 vdd 0 sg13g2_buf_2
xs1 s1 r1 vdd 0 sg13g2_buf_2
xs2 s2 r2 vdd 0 sg13g2_buf_2
xs3 s3 r3 vdd 0 sg13g2_buf_2
xs4 s4 r4 vdd 0 sg13g2_buf_2
xs5 s5 r5 vdd 0 sg13g2_buf_2

.control
set num_threads=1
set gates = ( xbank.gs0_0 xbank.gs0_1 xbank.gs1_0 xbank.gs1_1 xbank.gs2_0 xbank.gs2_1 xbank.gs2_2 xbank.gs3_0 xbank.gs3_1 xbank.gs3_2 xbank.gs3_3 xbank.gs3_4 xbank.gs3_5 xbank.gs4_0 xbank.gs4_1 xbank.gs4_2 xbank.gs4_3 xbank.gs4_4 xbank.gs4_5 xbank.gs4_6 xbank.gs4_7 xbank.gs4_8 xbank.gs4_9 xbank.gs4_10 xbank.gs4_11 xbank.gs5_0 xbank.gs5_1 xbank.gs5_2 xbank.gs5_3 xbank.gs5_4 xbank.gs5_5 xbank.gs5_6 xbank.gs5_7 xbank.gs5_8 xbank.gs5_9 xbank.gs5_10 xbank.gs5_11 xbank.gs5_12 xbank.gs5_13 xbank.gs5_14 xbank.gs5_15 xbank.gs5_16 xbank.gs5_17 xbank.gs5_18 xbank.gs5_19 xbank.gs5_20 xbank.gs5_21 xbank.gs5_22 xbank.gs5_23 )
set midpoints = ( ma0 mb0 ma1 mb1 ma2 mb2 ma3 mb3 ma4 mb4 ma5 mb5 )
let tedge = 1e-9
let tcycle = 5e-9
let fprobe = 3e9

* gate settling, no probe
save v(vdd) v(xbank.gs0_0) v(xbank.gs0_1) v(xbank.gs1_0) v(xbank.gs1_1) v(xbank.gs2_0) v(xbank.gs2_1) v(xbank.gs2_2) v(xbank.gs3_0) v(xbank.gs3_1) v(xbank.gs3_2) v(xbank.gs3_3) v(xbank.gs3_4) v(xbank.gs3_5) v(xbank.gs4_0) v(xbank.gs4_1) v(xbank.gs4_2) v(xbank.gs4_3) v(xbank.gs4_4) v(xbank.gs4_5) v(xbank.gs4_6) v(xbank.gs4_7) v(xbank.gs4_8) v(xbank.gs4_9) v(xbank.gs4_10) v(xbank.gs4_11) v(xbank.gs5_0) v(xbank.gs5_1) v(xbank.gs5_2) v(xbank.gs5_3) v(xbank.gs5_4) v(xbank.gs5_5) v(xbank.gs5_6) v(xbank.gs5_7) v(xbank.gs5_8) v(xbank.gs5_9) v(xbank.gs5_10) v(xbank.gs5_11) v(xbank.gs5_12) v(xbank.gs5_13) v(xbank.gs5_14) v(xbank.gs5_15) v(xbank.gs5_16) v(xbank.gs5_17) v(xbank.gs5_18) v(xbank.gs5_19) v(xbank.gs5_20) v(xbank.gs5_21) v(xbank.gs5_22) v(xbank.gs5_23)
alterparam probe = 0
foreach dir 1 0
  alterparam low = 31
  alterparam up = $dir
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
  if $dir = 1
    echo "carry_up_settle_ns = $&settle"
  else
    echo "carry_down_settle_ns = $&settle"
  end
  destroy all
end

* reading window, the first integration cycle, 15 periods of the probe
* The carried bank is read against the same code applied with the same clamp pulse but no step
* (ref), and the clamp's own release against no clamp at all (free).
save v(a) i(va) i(var) i(vaf) v(xbank.ma0) v(xref.ma0) v(xbank.mb0) v(xref.mb0) v(xbank.ma1) v(xref.ma1) v(xbank.mb1) v(xref.mb1) v(xbank.ma2) v(xref.ma2) v(xbank.mb2) v(xref.mb2) v(xbank.ma3) v(xref.ma3) v(xbank.mb3) v(xref.mb3) v(xbank.ma4) v(xref.ma4) v(xbank.mb4) v(xref.mb4) v(xbank.ma5) v(xref.ma5) v(xbank.mb5) v(xref.mb5)
alterparam probe = 50m
let t1 = tedge + 2*tcycle
let t2 = t1 + tcycle
let worst_c = 0
let worst_r = 0
let worst_mid = 0
let worst_release = 0
foreach carry 31 15
  foreach dir 1 0
    alterparam low = $carry
    alterparam up = $dir
    reset
    tran 2p 16n 0 2p
    linearize v(a) i(va) i(var) i(vaf) v(xbank.ma0) v(xref.ma0) v(xbank.mb0) v(xref.mb0) v(xbank.ma1) v(xref.ma1) v(xbank.mb1) v(xref.mb1) v(xbank.ma2) v(xref.ma2) v(xbank.mb2) v(xref.mb2) v(xbank.ma3) v(xref.ma3) v(xbank.mb3) v(xref.mb3) v(xbank.ma4) v(xref.ma4) v(xbank.mb4) v(xref.mb4) v(xbank.ma5) v(xref.ma5) v(xbank.mb5) v(xref.mb5)
    let inwin = (time ge t1) and (time lt t2)
    let share = mean(inwin)
    if share < 0.1
      echo "reading window outside the run"
      quit 1
    end
    let cs = cos(2*pi*fprobe*time)
    let sn = sin(2*pi*fprobe*time)
    let vin = mean(v(a)*cs*inwin) - j(mean(v(a)*sn*inwin))
    let ynow = -(mean(i(va)*cs*inwin) - j(mean(i(va)*sn*inwin)))/vin
    let yref = -(mean(i(var)*cs*inwin) - j(mean(i(var)*sn*inwin)))/vin
    let yfree = -(mean(i(vaf)*cs*inwin) - j(mean(i(vaf)*sn*inwin)))/vin
    let cnow = imag(ynow)/(2*pi*fprobe)
    let cref = imag(yref)/(2*pi*fprobe)
    let cfree = imag(yfree)/(2*pi*fprobe)
    let rnow = real(1/ynow)
    let rref = real(1/yref)
    let rfree = real(1/yfree)
    if rref <= 0 or cref <= 0
      echo "settled bank not a lossy capacitor at 3 GHz"
      quit 1
    end

    let cerr = 100*abs(cnow/cref - 1)
    let rerr = 100*abs(rnow/rref - 1)
    let release = 100*abs(rref/rfree - 1)
    let mid = 0
    foreach node $midpoints
      let dev = 1000*abs(mean((v(xbank.$node) - v(xref.$node))*inwin)/share)
      if dev > mid
        let mid = dev
      end
    end
    if $dir = 1
      set step = up
    else
      set step = down
    end
    let cpf = 1e12*cref
    echo "carry{$carry}_{$step}_c_pf = $&cpf"
    echo "carry{$carry}_{$step}_r_ohm = $&rref"
    echo "carry{$carry}_{$step}_c_error_pct = $&cerr"
    echo "carry{$carry}_{$step}_r_error_pct = $&rerr"
    echo "carry{$carry}_{$step}_midpoint_mv = $&mid"
    echo "carry{$carry}_{$step}_release_r_pct = $&release"
    if cerr > worst_c
      let worst_c = cerr
    end
    if rerr > worst_r
      let worst_r = rerr
    end
    if mid > worst_mid
      let worst_mid = mid
    end
    if release > worst_release
      let worst_release = release
    end
    destroy all
  end
end
echo "carry_c_error_pct = $&worst_c"
echo "carry_r_error_pct = $&worst_r"
echo "carry_midpoint_mv = $&worst_mid"
echo "carry_release_r_error_pct = $&worst_release"

* the 31 to 32 step with the clamp held low, for reference
alterparam low = 31
alterparam up = 1
alterparam clampon = 0
reset
tran 2p 16n 0 2p
linearize v(a) i(va) i(var) i(vaf) v(xbank.ma0) v(xref.ma0) v(xbank.mb0) v(xref.mb0) v(xbank.ma1) v(xref.ma1) v(xbank.mb1) v(xref.mb1) v(xbank.ma2) v(xref.ma2) v(xbank.mb2) v(xref.mb2) v(xbank.ma3) v(xref.ma3) v(xbank.mb3) v(xref.mb3) v(xbank.ma4) v(xref.ma4) v(xbank.mb4) v(xref.mb4) v(xbank.ma5) v(xref.ma5) v(xbank.mb5) v(xref.mb5)
    let inwin = (time ge t1) and (time lt t2)
    let share = mean(inwin)
    if share < 0.1
      echo "reading window outside the run"
      quit 1
    end
    let cs = cos(2*pi*fprobe*time)
    let sn = sin(2*pi*fprobe*time)
    let vin = mean(v(a)*cs*inwin) - j(mean(v(a)*sn*inwin))
    let ynow = -(mean(i(va)*cs*inwin) - j(mean(i(va)*sn*inwin)))/vin
    let yref = -(mean(i(var)*cs*inwin) - j(mean(i(var)*sn*inwin)))/vin
    let yfree = -(mean(i(vaf)*cs*inwin) - j(mean(i(vaf)*sn*inwin)))/vin
    let cnow = imag(ynow)/(2*pi*fprobe)
    let cref = imag(yref)/(2*pi*fprobe)
    let cfree = imag(yfree)/(2*pi*fprobe)
    let rnow = real(1/ynow)
    let rref = real(1/yref)
    let rfree = real(1/yfree)
    if rref <= 0 or cref <= 0
      echo "settled bank not a lossy capacitor at 3 GHz"
      quit 1
    end

let rerr = 100*abs(rnow/rfree - 1)
let lift = 1000*mean((v(xbank.ma5) - v(xref.ma5))*inwin)/share
echo "carry_unclamped_r_error_pct = $&rerr"
echo "carry_unclamped_ma5_mv = $&lift"
.endc

.end
