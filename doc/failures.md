# Design failures

Each failure met in the design has a note of its own in this folder, with the case that showed it, its cause and the fix, or the reason it stays open. Notes written before this index may put the case and the fix in one paragraph.

## Detector

| Note | Failure |
|---|---|
| compare_sample | Compare sample on VINT did not hold across corners |
| copy_switch_cold | Copy switch too weak at slow and cold |
| copy_switch_phases | Copy switch dummies switched while the path was still open |
| detector_autozero_release | Auto-zero residue left by the gate switches |
| detector_bias_settling | Squarer gate bias taken from IB |
| detector_clamp_disturbance | Bank clamp disturbed the detector's first cycles |
| detector_cascode_widths | Signal and replica cascodes of different finger width |
| detector_common_mode_noise | Preamplifier common-mode noise on the floating squarer gates |
| detector_dump_node | Dump node loaded the cascode bias |
| detector_fold_conductance | Signal current lost in the fold |
| detector_mirror_gain | Replica tracking left a tenth of the common-mode noise |
| detector_ground_net | Detector net named GND shorted the bias ladder |
| detector_preamp_gain | One preamplifier stage was not enough |
| detector_replica_coupling_load | Replica coupling loaded the second stage |
| detector_reset_cold | Reset switch too weak at slow and cold |
| detector_reset_history | First evaluation after an idle period read high |
| detector_steered_fraction | Steering a larger share of the mirror did not raise the signal |
| detector_steering_charge | Steering the full squarer current stepped the integrator |
| detlatch_gear_damping | Gear integration moved the notch in the detlatch transient |
| detlatch_history | A large step of input shifted the next reading |
| strobe_timing | Latch strobed while V_INT was still moving |

## Latch

| Note | Failure |
|---|---|
| latch_decision_gate_shift | Latch decision run missed the offset under mismatch |
| latch_hysteresis | Set-reset latch load gave the StrongARM a memory |
| latch_input_common_mode | Latch does not decide at the readings' common mode |
| latch_kick | Latch kick read as a decision |
| latch_offset | Latch offset above its budget with the expected input pair |
| latch_regeneration_stall | PMOS-input latch regeneration stalled at slow |
| latch_sampling_gate | Latch testbench's sampling gates did not settle at slow_cold |
| latch_sweep_time_step | Latch sweep flipped by the time step |

## LNTA and notch

| Note | Failure |
|---|---|
| lnta_cmfb_headroom | LNTA common-mode amplifier out of headroom at 1.08 V |
| lnta_cmfb_triode | LNTA common-mode pair in triode at 1.08 V |
| lnta_operating_point | Whole-circuit operating point after the CMFB change |
| lnta_replica | LNTA replica bias at the wrong drain voltage |
| noise_drive | Single-ended drive moves the notch code in .noise |
| notch_cascode_ro | Notch loss from the cascode's low output resistance |
| notch_depth_bank | Notch depth limited by the bank's midpoints |
| block_bench_operating_point | Block benches without an operating point at slow_cold |
| block_bench_time | Block benches over their time budget |

## Bank

| Note | Failure |
|---|---|
| bank_buffer | Bank bit buffer slower than its finger resistors |
| bank_clamp_release | Bank clamp released as the reading starts |
| clamp_half_cycle | Bank clamp opened at the middle of the apply cycle |
| clamp_pin_name | Clamp pin buffer shorted by its own net name |
| carry_bench_probe | Carry bench disturbed by its own 3 GHz probe |

## OTA and TIA

| Note | Failure |
|---|---|
| cmfb_loop_access | Common-mode loops cannot be opened from outside the OTA |
| ota_cmfb1_headroom | OTA first-stage CMFB without headroom at 1.08 V |
| ota_cmfb2_lo_low | Output CMFB loop short of margin with the LO held low |
| ota_short_input_pair | OTA input pair at minimum length |

## Layout

| Note | Failure |
|---|---|
| layout_cascode_coupling | Cascode drain and source wiring coupled in the drawn LNTA |
| layout_extblock | Resistors without EXTBlock in Magic's GDS |
| extracted_core_time | Whole circuit too slow on the extracted core |

## Logic and cosimulation

| Note | Failure |
|---|---|
| cosim_node_name | Stand-in detector shared a net name with a digital output |
| icarus_isunknown | Icarus miscounted unknown outputs |
| vlnggen_library_name | vlnggen named the cosimulation library ".so" |

## Whole circuit

| Note | Failure |
|---|---|
| bench_time | Whole-circuit benches over their time budget |
| calibration_time_margin | Calibration time with a landing one code low |
| calibration_whole_circuit | Calibration on the whole circuit |
| paused_transient | Whole-circuit transient paused at DONE |
| step_cap | Step cap of the whole-circuit transient |
| tone_window_start | Tone window at a fixed time instead of after DONE |
