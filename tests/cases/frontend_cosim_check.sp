testbench sequencer around cal_search in d_cosim against a behavioural detector
* Run from build/work/frontend_cosim beside the PDK's .spiceinit, with PDK=ihp-sg13g2.
* The detector and latch here are behavioural stand-ins, for this check only.
* The sequencer raises CAL_EN itself and drops it four cycles after DONE, with RUN.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2
.param start=24
.param optimum=20
.param vrng=0.45
.param slope=2e7

vdd vdd 0 {vdd}
vss vss 0 0

* clock and reset
vclk clk_a 0 pulse(0 {vdd} 1n 30p 30p 2.47n 5n)
vrst rst_n_a 0 pwl(0 0 20n 0 20.03n {vdd})

* start code
vs5 sc5_a 0 {vdd*floor(start/32)}
vs4 sc4_a 0 {vdd*(floor(start/16)-2*floor(start/32))}
vs3 sc3_a 0 {vdd*(floor(start/8)-2*floor(start/16))}
vs2 sc2_a 0 {vdd*(floor(start/4)-2*floor(start/8))}
vs1 sc1_a 0 {vdd*(floor(start/2)-2*floor(start/4))}
vs0 sc0_a 0 {vdd*(start-2*floor(start/2))}

* inputs into the sequencer
ain [cmp_a sc5_a sc4_a sc3_a sc2_a sc1_a sc0_a rst_n_a clk_a]
+ [cmp sc5 sc4 sc3 sc2 sc1 sc0 rst_n clk] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer and search logic, vectors most significant bit first
alogic [cmp sc5 sc4 sc3 sc2 sc1 sc0 rst_n clk]
+ [run cal_en clamp done strobe az preset sel int rst c5 c4 c3 c2 c1 c0 window_end] sequencer
.model sequencer d_cosim simulation="../../cosim/frontend_cosim.so" delay=100p

* outputs into the analog through the PDK's buffer
aout [run cal_en clamp done strobe az preset sel int rst c5 c4 c3 c2 c1 c0 window_end]
+ [run_d cal_en_d clamp_d done_d strobe_d az_d preset_d sel_d int_d rst_d c5_d c4_d c3_d c2_d c1_d c0_d window_end_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1f
xb15 run_a run_d vdd vss sg13g2_buf_2
xb14 cal_en_a cal_en_d vdd vss sg13g2_buf_2
xb13 clamp_a clamp_d vdd vss sg13g2_buf_2
xb12 done_a done_d vdd vss sg13g2_buf_2
xb11 strobe_a strobe_d vdd vss sg13g2_buf_2
xb10 az_a az_d vdd vss sg13g2_buf_2
xb9 preset_a preset_d vdd vss sg13g2_buf_2
xb8 sel_a sel_d vdd vss sg13g2_buf_2
xb7 int_a int_d vdd vss sg13g2_buf_2
xb6 rst_a rst_d vdd vss sg13g2_buf_2
xb5 c5_a c5_d vdd vss sg13g2_buf_2
xb4 c4_a c4_d vdd vss sg13g2_buf_2
xb3 c3_a c3_d vdd vss sg13g2_buf_2
xb2 c2_a c2_d vdd vss sg13g2_buf_2
xb1 c1_a c1_d vdd vss sg13g2_buf_2
xb0 c0_a c0_d vdd vss sg13g2_buf_2

* detector stand-in: the selected capacitor integrates and resets, the other one is preset
.func on(x) {0.5*(1+tanh((x-vdd/2)/0.02))}
bcode code 0 v=on(v(c5_a))*32+on(v(c4_a))*16+on(v(c3_a))*8+on(v(c2_a))*4+on(v(c1_a))*2+on(v(c0_a))
bsel selected 0 v=on(v(sel_a))
bint_a 0 va i=1p*slope*on(v(int_a))*(1-v(selected))*(1+0.05*(v(code)-optimum-0.2)**2)
bint_b 0 vb i=1p*slope*on(v(int_a))*v(selected)*(1+0.05*(v(code)-optimum-0.2)**2)
brst_a va 0 i=on(v(rst_a))*(1-v(selected))*v(va)/200
brst_b vb 0 i=on(v(rst_a))*v(selected)*v(vb)/200
bpreset_a 0 va i=on(v(preset_a))*v(selected)*(vrng-v(va))/200
bpreset_b 0 vb i=on(v(preset_a))*(1-v(selected))*(vrng-v(vb))/200
ca va 0 1p
ra va 0 1g
cb vb 0 1p
rb vb 0 1g
bcmp cmp_a 0 v={vdd}*0.5*(1+tanh((v(vb)-v(va))/1m))

.option method=gear
.tran 10p 530n

.control
set num_threads=1
run
meas tran seq_cal_rise when v(cal_en_a)=0.6 rise=1
meas tran seq_done_rise when v(done_a)=0.6 rise=1
meas tran seq_run_rise when v(run_a)=0.6 rise=1
meas tran seq_window_rise when v(window_end_a)=0.6 rise=1
meas tran seq_cal_fall when v(cal_en_a)=0.6 fall=1
meas tran seq_code find v(code) at=495n
meas tran seq_done_end find v(done_a) at=495n
meas tran seq_run_end find v(run_a) at=495n
let run_after_done_ns = 1e9*(seq_run_rise - seq_done_rise)
let cal_fall_to_run_ns = 1e9*(seq_run_rise - seq_cal_fall)
let window_after_run_ns = 1e9*(seq_window_rise - seq_run_rise)
echo "seq_code = $&seq_code"
echo "seq_cal_rise_ns = $&seq_cal_rise"
echo "seq_run_after_done_ns = $&run_after_done_ns"
echo "seq_cal_fall_to_run_ns = $&cal_fall_to_run_ns"
echo "seq_window_after_run_ns = $&window_after_run_ns"
echo "seq_done_end_v = $&seq_done_end"
echo "seq_run_end_v = $&seq_run_end"

* clamp pulses, and CLAMP two nanoseconds before each moment that DINT is high
linearize v(clamp_a) v(int_a)
let clamp_high = v(clamp_a) gt 0.6
let int_high = v(int_a) gt 0.6
let points = length(clamp_high)
let shift = floor(2n / (time[1] - time[0]))
let early = points - 1 - shift
let previous = points - 2
let late = points - 1
let rising = clamp_high[1,$&late] - clamp_high[0,$&previous]
let seq_clamp_pulses = mean(rising gt 0.5) * late
let seq_clamp_before_int = vecmax(clamp_high[0,$&early] * int_high[$&shift,$&late])
echo "seq_clamp_pulses = $&seq_clamp_pulses"
echo "seq_clamp_before_int = $&seq_clamp_before_int"
.endc

.end
