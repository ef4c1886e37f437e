detector and latch: ranging at START, the optimum twice, a 5 % step and no input
* A 3 GHz source behind 200 ohm a side stands in for the LNTA output, whose node
* capacitance sets its impedance during calibration. The amplitudes are the
* differential peak swings of the whole circuit at tt, 1.5 nH and a 100 mV tone.
* VRNG stands in for the bias ladder's tap at 19/30 of VDD.
* Controls follow the cal_search sequence on a 5 ns grid: preset, four ranging
* counts at START, then six evaluations of n_eval + 3 cycles (START, the
* optimum twice, a code 5 % better, the optimum again, no input). The control block
* runs the ranging alone first and sets n_eval to the window that cal_search
* would pick.

.param a_start=19.4m
.param a_opt=16.0m
.param a_better={a_opt*sqrt(0.95)}
.param tc=5e-9
.param n_eval=2
.param vrng_level={19/30*vdd}

vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ib 20u
vrng vrng 0 {vrng_level}
ven en 0 {vdd}

* LNTA stand-in
bsp srcp 0 v={vdd/2}+v(amp)/2*sin(2*pi*3e9*time)
bsn srcn 0 v={vdd/2}-v(amp)/2*sin(2*pi*3e9*time)
rsp srcp inp 200
rsn srcn inn 200
vamp amp 0 pwl(0 {a_start} {tc*(13+1*(n_eval+3))+0.1e-9} {a_start} {tc*(13+1*(n_eval+3))+0.13e-9}
+ {a_opt} {tc*(13+2*(n_eval+3))+0.1e-9} {a_opt} {tc*(13+2*(n_eval+3))+0.13e-9} {a_opt}
+ {tc*(13+3*(n_eval+3))+0.1e-9} {a_opt} {tc*(13+3*(n_eval+3))+0.13e-9} {a_better}
+ {tc*(13+4*(n_eval+3))+0.1e-9} {a_better} {tc*(13+4*(n_eval+3))+0.13e-9} {a_opt}
+ {tc*(13+5*(n_eval+3))+0.1e-9} {a_opt} {tc*(13+5*(n_eval+3))+0.13e-9} {0})

* cal_search controls
vpreset det_preset 0 pwl(0 0 {tc*(4)+0.1e-9} 0 {tc*(4)+0.13e-9} {vdd} {tc*(5)+0.1e-9} {vdd}
+ {tc*(5)+0.13e-9} 0)
vrst det_rst 0 pwl(0 0 {tc*(4)+0.1e-9} 0 {tc*(4)+0.13e-9} {vdd} {tc*(5)+0.1e-9} {vdd}
+ {tc*(5)+0.13e-9} 0 {tc*(13)+0.1e-9} 0 {tc*(13)+0.13e-9} {vdd} {tc*(13+1)+0.1e-9} {vdd}
+ {tc*(13+1)+0.13e-9} 0 {tc*(13+1*(n_eval+3))+0.1e-9} 0 {tc*(13+1*(n_eval+3))+0.13e-9} {vdd}
+ {tc*(13+1*(n_eval+3)+1)+0.1e-9} {vdd} {tc*(13+1*(n_eval+3)+1)+0.13e-9} 0
+ {tc*(13+2*(n_eval+3))+0.1e-9} 0 {tc*(13+2*(n_eval+3))+0.13e-9} {vdd}
+ {tc*(13+2*(n_eval+3)+1)+0.1e-9} {vdd} {tc*(13+2*(n_eval+3)+1)+0.13e-9} 0
+ {tc*(13+3*(n_eval+3))+0.1e-9} 0 {tc*(13+3*(n_eval+3))+0.13e-9} {vdd}
+ {tc*(13+3*(n_eval+3)+1)+0.1e-9} {vdd} {tc*(13+3*(n_eval+3)+1)+0.13e-9} 0
+ {tc*(13+4*(n_eval+3))+0.1e-9} 0 {tc*(13+4*(n_eval+3))+0.13e-9} {vdd}
+ {tc*(13+4*(n_eval+3)+1)+0.1e-9} {vdd} {tc*(13+4*(n_eval+3)+1)+0.13e-9} 0
+ {tc*(13+5*(n_eval+3))+0.1e-9} 0 {tc*(13+5*(n_eval+3))+0.13e-9} {vdd}
+ {tc*(13+5*(n_eval+3)+1)+0.1e-9} {vdd} {tc*(13+5*(n_eval+3)+1)+0.13e-9} 0)
vint det_int 0 pwl(0 0 {tc*(5)+0.1e-9} 0 {tc*(5)+0.13e-9} {vdd} {tc*(6)+0.1e-9} {vdd}
+ {tc*(6)+0.13e-9} 0 {tc*(7)+0.1e-9} 0 {tc*(7)+0.13e-9} {vdd} {tc*(8)+0.1e-9} {vdd} {tc*(8)+0.13e-9}
+ 0 {tc*(9)+0.1e-9} 0 {tc*(9)+0.13e-9} {vdd} {tc*(10)+0.1e-9} {vdd} {tc*(10)+0.13e-9} 0
+ {tc*(11)+0.1e-9} 0 {tc*(11)+0.13e-9} {vdd} {tc*(12)+0.1e-9} {vdd} {tc*(12)+0.13e-9} 0
+ {tc*(13+1)+0.1e-9} 0 {tc*(13+1)+0.13e-9} {vdd} {tc*(13+n_eval+1)+0.1e-9} {vdd}
+ {tc*(13+n_eval+1)+0.13e-9} 0 {tc*(13+1*(n_eval+3)+1)+0.1e-9} 0 {tc*(13+1*(n_eval+3)+1)+0.13e-9}
+ {vdd} {tc*(13+1*(n_eval+3)+n_eval+1)+0.1e-9} {vdd} {tc*(13+1*(n_eval+3)+n_eval+1)+0.13e-9} 0
+ {tc*(13+2*(n_eval+3)+1)+0.1e-9} 0 {tc*(13+2*(n_eval+3)+1)+0.13e-9} {vdd}
+ {tc*(13+2*(n_eval+3)+n_eval+1)+0.1e-9} {vdd} {tc*(13+2*(n_eval+3)+n_eval+1)+0.13e-9} 0
+ {tc*(13+3*(n_eval+3)+1)+0.1e-9} 0 {tc*(13+3*(n_eval+3)+1)+0.13e-9} {vdd}
+ {tc*(13+3*(n_eval+3)+n_eval+1)+0.1e-9} {vdd} {tc*(13+3*(n_eval+3)+n_eval+1)+0.13e-9} 0
+ {tc*(13+4*(n_eval+3)+1)+0.1e-9} 0 {tc*(13+4*(n_eval+3)+1)+0.13e-9} {vdd}
+ {tc*(13+4*(n_eval+3)+n_eval+1)+0.1e-9} {vdd} {tc*(13+4*(n_eval+3)+n_eval+1)+0.13e-9} 0
+ {tc*(13+5*(n_eval+3)+1)+0.1e-9} 0 {tc*(13+5*(n_eval+3)+1)+0.13e-9} {vdd}
+ {tc*(13+5*(n_eval+3)+n_eval+1)+0.1e-9} {vdd} {tc*(13+5*(n_eval+3)+n_eval+1)+0.13e-9} 0)
vstrobe strobe 0 pwl(0 0 {tc*(6)+2.6e-9} 0 {tc*(6)+2.63e-9} {vdd} {tc*(7)+0.1e-9} {vdd}
+ {tc*(7)+0.13e-9} 0 {tc*(8)+2.6e-9} 0 {tc*(8)+2.63e-9} {vdd} {tc*(9)+0.1e-9} {vdd} {tc*(9)+0.13e-9}
+ 0 {tc*(10)+2.6e-9} 0 {tc*(10)+2.63e-9} {vdd} {tc*(11)+0.1e-9} {vdd} {tc*(11)+0.13e-9} 0
+ {tc*(12)+2.6e-9} 0 {tc*(12)+2.63e-9} {vdd} {tc*(13)+0.1e-9} {vdd} {tc*(13)+0.13e-9} 0
+ {tc*(13+n_eval+1)+2.6e-9} 0 {tc*(13+n_eval+1)+2.63e-9} {vdd} {tc*(13+n_eval+2)+0.1e-9} {vdd}
+ {tc*(13+n_eval+2)+0.13e-9} 0 {tc*(13+1*(n_eval+3)+n_eval+1)+2.6e-9} 0
+ {tc*(13+1*(n_eval+3)+n_eval+1)+2.63e-9} {vdd} {tc*(13+1*(n_eval+3)+n_eval+2)+0.1e-9} {vdd}
+ {tc*(13+1*(n_eval+3)+n_eval+2)+0.13e-9} 0 {tc*(13+2*(n_eval+3)+n_eval+1)+2.6e-9} 0
+ {tc*(13+2*(n_eval+3)+n_eval+1)+2.63e-9} {vdd} {tc*(13+2*(n_eval+3)+n_eval+2)+0.1e-9} {vdd}
+ {tc*(13+2*(n_eval+3)+n_eval+2)+0.13e-9} 0 {tc*(13+3*(n_eval+3)+n_eval+1)+2.6e-9} 0
+ {tc*(13+3*(n_eval+3)+n_eval+1)+2.63e-9} {vdd} {tc*(13+3*(n_eval+3)+n_eval+2)+0.1e-9} {vdd}
+ {tc*(13+3*(n_eval+3)+n_eval+2)+0.13e-9} 0 {tc*(13+4*(n_eval+3)+n_eval+1)+2.6e-9} 0
+ {tc*(13+4*(n_eval+3)+n_eval+1)+2.63e-9} {vdd} {tc*(13+4*(n_eval+3)+n_eval+2)+0.1e-9} {vdd}
+ {tc*(13+4*(n_eval+3)+n_eval+2)+0.13e-9} 0 {tc*(13+5*(n_eval+3)+n_eval+1)+2.6e-9} 0
+ {tc*(13+5*(n_eval+3)+n_eval+1)+2.63e-9} {vdd} {tc*(13+5*(n_eval+3)+n_eval+2)+0.1e-9} {vdd}
+ {tc*(13+5*(n_eval+3)+n_eval+2)+0.13e-9} 0)
vhold det_hold 0 pwl(0 0 {tc*(13+n_eval+2)+0.1e-9} 0 {tc*(13+n_eval+2)+0.13e-9} {vdd}
+ {tc*(13+n_eval+3)+0.1e-9} {vdd} {tc*(13+n_eval+3)+0.13e-9} 0
+ {tc*(13+1*(n_eval+3)+n_eval+2)+0.1e-9} 0 {tc*(13+1*(n_eval+3)+n_eval+2)+0.13e-9} {vdd}
+ {tc*(13+1*(n_eval+3)+n_eval+3)+0.1e-9} {vdd} {tc*(13+1*(n_eval+3)+n_eval+3)+0.13e-9} 0
+ {tc*(13+3*(n_eval+3)+n_eval+2)+0.1e-9} 0 {tc*(13+3*(n_eval+3)+n_eval+2)+0.13e-9} {vdd}
+ {tc*(13+3*(n_eval+3)+n_eval+3)+0.1e-9} {vdd} {tc*(13+3*(n_eval+3)+n_eval+3)+0.13e-9} 0)

xdet vdd vss inp inn en det_rst det_int det_hold det_preset vrng vint vhold ib detector
xlatch vdd vss vint vhold strobe cmp strongarm
clatch cmp 0 5f

* latch alone
* Both inputs are sampled onto 220 fF, as VINT and VHOLD carry, and the difference
* ramps by dv_step between strobes, so the k-th strobe compares dv_low + k*dv_step.
* Its own supply keeps it out of det_ma.
.param vcm_latch={0.4*vdd+0.1}
.param dv_low=-1.5m
.param dv_step=0.1m
vlatch lvdd 0 {vdd}
blp lsp 0 v={vcm_latch}+0.5*({dv_low}+{dv_step}*(time-1.6e-9)/5e-9)
bln lsn 0 v={vcm_latch}-0.5*({dv_low}+{dv_step}*(time-1.6e-9)/5e-9)
slp lsp lp lsample 0 sample_switch
sln lsn ln lsample 0 sample_switch
.model sample_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12
clp lp 0 220f
cln ln 0 220f
vlsample lsample 0 pulse(0 {vdd} 0.1n 30p 30p 1.45n 5n)
vlstrobe lstrobe 0 pulse(0 {vdd} 2.5n 30p 30p 2.27n 5n)
xlsweep lvdd vss lp ln lstrobe lcmp strongarm
clcmp lcmp 0 5f

.option method=gear reltol=1e-4
.save v(vdd) v(vint) v(vhold) v(cmp) i(vdd) v(lcmp)

.control
set num_threads=1

* ranging alone
tran 10p 66n
meas tran supply find v(vdd) at=1n
let window = 1
let below = 1
let count = 1
while count le 4
  let tcmp = 5n*(7 + 2*(count - 1)) - 0.2n
  meas tran cmp_range find v(cmp) at=$&tcmp
  if below eq 1
    if cmp_range gt supply/2
      let window = count
    else
      let below = 0
    end
  end
  let count = count + 1
end
echo "n_window = $&window"
set window_cycles = $&window

* evaluations with the window found
alterparam n_eval = $&window
reset
let tend = 5n*(13 + 6*(window + 3)) + 0.5n
tran 10p $&tend

* vectors of the ranging run stay in its own plot
let window = $window_cycles
let cycles = window + 3
let tend = 5n*(13 + 6*cycles) + 0.5n
meas tran supply find v(vdd) at=1n

let s0 = 13
let s1 = 13 + cycles
let s2 = 13 + 2*cycles
let s3 = 13 + 3*cycles
let s4 = 13 + 4*cycles
let s5 = 13 + 5*cycles

* reading at the strobe above the reset level
let tr0 = 5n*(s0 + 1) - 0.2n
let ts0 = 5n*(s0 + window + 1) + 2.55n
meas tran reset_start find v(vint) at=$&tr0
meas tran vint_start find v(vint) at=$&ts0
let vint_start_mv = 1000*(vint_start - reset_start)
let reset_level_mv = 1000*reset_start

let tr1 = 5n*(s1 + 1) - 0.2n
let ts1 = 5n*(s1 + window + 1) + 2.55n
meas tran reset_opt find v(vint) at=$&tr1
meas tran vint_opt find v(vint) at=$&ts1
let vint_opt_mv = 1000*(vint_opt - reset_opt)

* one code twice
let ts2 = 5n*(s2 + window + 1) + 2.55n
meas tran vint_again find v(vint) at=$&ts2
meas tran vhold_again find v(vhold) at=$&ts2
let vhold_minus_vint_mv = 1000*(vhold_again - vint_again)

* 5 % better, then 5 % worse
let ts3 = 5n*(s3 + window + 1) + 2.55n
let tc3 = 5n*(s3 + window + 2) - 0.2n
let tc4 = 5n*(s4 + window + 2) - 0.2n
meas tran vint_better find v(vint) at=$&ts3
meas tran cmp_better_level find v(cmp) at=$&tc3
meas tran cmp_worse_level find v(cmp) at=$&tc4
let cmp_better = cmp_better_level gt supply/2
let cmp_worse = cmp_worse_level gt supply/2
let step_mv = 1000*(vint_again - vint_better)

* no input last, since a large change of input shifts the next reading
let tr5 = 5n*(s5 + 1) - 0.2n
let ts5 = 5n*(s5 + window + 1) + 2.55n
meas tran reset_zero find v(vint) at=$&tr5
meas tran vint_zero find v(vint) at=$&ts5
let vint_zero_mv = 1000*(vint_zero - reset_zero)
let signal_opt_mv = vint_opt_mv - vint_zero_mv

* latch decision error, from the first strobe that reads INP above INN
let k = 0
let flip = -1
let glitches = 0
while k lt 31
  let tk = 5n*k + 4.9n
  meas tran lcmp_level find v(lcmp) at=$&tk
  if flip lt 0
    if lcmp_level lt supply/2
      let flip = k
    end
  else
    if lcmp_level gt supply/2
      let glitches = glitches + 1
    end
  end
  let k = k + 1
end
if flip lt 0
  let flip = 31.5
end
let latch_error_mv = 1000*(-1.5m + (flip - 0.5)*0.1m)

let tfrom = 5n*4
meas tran idd avg i(vdd) from=$&tfrom to=$&tend
let idd_ua = -1e6*idd
let det_ma = -1e3*idd

let copy_error_mv = abs(vhold_minus_vint_mv)
echo "vhold_minus_vint_mv = $&vhold_minus_vint_mv"
echo "copy_error_mv = $&copy_error_mv"
echo "vint_start_mv = $&vint_start_mv"
echo "vint_opt_mv = $&vint_opt_mv"
echo "vint_zero_mv = $&vint_zero_mv"
echo "signal_opt_mv = $&signal_opt_mv"
echo "step_mv = $&step_mv"
echo "cmp_better = $&cmp_better"
echo "cmp_worse = $&cmp_worse"
echo "reset_level_mv = $&reset_level_mv"
echo "idd_ua = $&idd_ua"
echo "det_ma = $&det_ma"
echo "latch_error_mv = $&latch_error_mv"
echo "latch_sweep_glitches = $&glitches"
.endc

.end
