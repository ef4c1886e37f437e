# Calibration detector

The detector squares the differential 3 f_LO voltage at the LNTA output and integrates the result on one of two equal MIM capacitors, C_A and C_B. The StrongARM latch compares the two capacitor nodes VA and VB directly, with no buffer and no copy. cal_search selects the capacitor with DET_SEL, so the held code's capacitor is left alone while the trial integrates on the other. The reading rises from VSS with detected power.

## Signal path

The preamplifier has two tailed NMOS stages with rppd loads, each with cascodes that keep the Miller load off its inputs. The first stage is AC-coupled to the LNTA output through 384 fF and biased from VBA through 5 kohm. VBA is the gate of a replica of the input devices standing on 2.3 kohm, so each tail sees about 0.23 V. The tails reject the 3 f_LO common mode that the bank's parasitics make. The second stage is AC-coupled to the first in the same way, and it drives the squarer through 200 fF.

The squarer is a quad of four NMOS units (6 um / 0.13 um) in moderate inversion, two on each gate node (GP and GN), with their drains joined. Its summed current rises with the square of the differential swing. The replica quad has four identical units on GR. Both quads drain through NMOS cascodes with the same gate bias, so their drain voltages match. The squarer current is mirrored by a PMOS mirror, cascoded by MPC, into the fold node XF. XF also receives 20 uA from MPP and loses the replica current and the current of the auto-zero cell MK, which has its own cascode. The difference leaves XF through one of three PMOS steering cascodes, into C_A, into C_B or into the dump. Every device that carries standing current at XF is cascoded, because the steering device carries only a few microamperes and its source impedance is tens of kilohm (see the failure note on the fold's conductance).

## Auto-zero

The squarer and replica gates are AC-coupled, so their DC level is sampled. While DET_AZ and DET_PRESET are both high, switches tie GP, GN and GR to VBS, the gate of a diode that is one squarer unit fed with 20 uA. At the same time the first stage's commutating cascodes send half of each input device's current to each output, so the tone leaves no differential signal while the output common mode stays where it will be during the search. The auto-zero cell MK sinks whatever the fold delivers beyond the 1.3 uA that MD0 takes from the dump, because its gate is tied to the dump node through a transmission gate. cal_search drops DET_PRESET one cycle before DET_AZ, so the gates float first and the cell stores the current that the floating gates give. The cell's gate is released about 3 ns after DET_AZ falls (an RC delay), and the commutating cascodes follow it. The 1.3 uA left on the steering device keeps it conducting. It integrates equally in every window, so it adds the same offset to both capacitors.

The cell stores the squarer's and replica's mismatch once per search on its 0.3 pF gate capacitor. What it leaves, the gate switches' charge and the sampled kT/C, is the same for both capacitors during the search.

## Integration and controls

DET_RST clears the selected capacitor to VSS. DET_INT steers the fold current into the selected capacitor and otherwise into the dump, which a diode clamps while DET_AZ is low. DET_PRESET loads the capacitor that is not selected with VRNG through a transmission gate. Small CMOS gates inside the detector decode DET_SEL with each control, so each switch sees only its own capacitor's command.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | in | LNTA outputs, AC-coupled |
| EN | in | high to operate. Low takes IB and turns every mirror off |
| DET_RST | in | clears the selected capacitor to VSS |
| DET_INT | in | integrates on the selected capacitor, otherwise the current goes to the dump |
| DET_SEL | in | 0 selects C_A, 1 selects C_B |
| DET_PRESET | in | loads the capacitor that is not selected with VRNG. With DET_AZ it samples the squarer gates' bias |
| DET_AZ | in | auto-zero, once per search |
| VRNG | in | ranging level, the bias ladder's tap at 13/30 of VDD |
| VA, VB | out | C_A and C_B, to the latch's INP and INN (CMP is 1 when V_A < V_B) |
| IB | in | 20 uA sourced by the bias cell |

## Sequence

After EN rises, DET_AZ is held high for 20 cycles (100 ns), and DET_PRESET with it except in the last of those cycles, with DET_SEL low. This settles the bias (see the failure note on the squarer gate bias) and presets C_B to VRNG for ranging. The cycle after DET_AZ falls must not integrate. It is the cycle that clears C_A for ranging (DET_RST high). Ranging then integrates START on C_A one cycle at a time, with a strobe in the second half of the following cycle, and the window N is the last count that still reads below VRNG. Each evaluation is then one cycle with DET_RST high on the trial's capacitor, N cycles with DET_INT high and one cycle with the strobe.

## Levels

The reset level is VSS. The steering cascodes stay in saturation while the capacitor is below XF by about 0.1 V, about 0.6 V at 1.08 V. VRNG sits at 13/30 of VDD (0.47 V at 1.08 V), so the optimum's reading over twice the window, which the linearity check takes, stays within that range when START reads about 1.5 times the optimum.

## Results

From the schematic, with `signoff sim signoff/frontend.toml detlatch --corner CORNER`, one sample at each corner. The testbench instantiates the whole top level with the TIAs, the bond wire (1.5 nH) and the calibration tone (150 mV peak differential at 3 GHz), with the LO held low. It finds the swept optimum by an .ac sweep of all 64 codes in the same circuit, then runs one transient that starts from the operating point with DET_AZ high, so the warm-up is not simulated. The controls come from PWL sources through the kit's buffers on a 200 MHz grid. After ranging, the transient stops, the schedule for the window that ranging picked replaces the sources, and the transient resumes. The four decisions compare the optimum with the codes two above and two below, each code once held and once on trial. The carry runs start with the bank settled at 32 and at 16, read that code, then the code below it, then the code again.

| Figure | Target | slow | tt |
|---|---|---|---|
| swept_optimum (start_code) | | 26 (30) | 29 (33) |
| n_window | 1 to 8 | 8 | 2 |
| preamp_gain | at least 2 | 3.60 | 5.61 |
| reading_start_mv | below VRNG | 259.5 | 363.2 |
| reading_opt_mv | at least 150 | 175.5 | 283.3 |
| reading_p2_mv, reading_p1_mv | | 230.9, 189.6 | 372.5, 298.0 |
| reading_m1_mv, reading_m2_mv | | 163.2, 164.5 | 258.9, 257.7 |
| linearity_pct | within 2 | 3.80 | 5.84 |
| noise_estimate_mv | | 15.96 | 9.93 |
| comparison_noise_pct | at most 1.3 | 12.86 | 4.95 |
| decision_errors | 0 | 2 | 2 |
| dv_opt_held_p2_trial_mv, dv_p2_held_opt_trial_mv (CMP should be 1) | below 0 | -53.4, -55.2 | -48.6, -85.6 |
| dv_opt_held_m2_trial_mv, dv_m2_held_opt_trial_mv (CMP should be 0) | above 0 | -11.3, -10.2 | -21.8, -10.9 |
| dv_same_code_mv (the optimum on C_A against the optimum on C_B) | near 0 | -0.58 | 2.76 |
| carry_32_pct, carry_16_pct | within 1 | 28.4, 245.6 | 28.6, 14.7 |
| det_ma | | 1.66 | 2.21 |
| integrator_pf (C_A with the latch and wiring) | | 0.61 | 0.56 |

The dv figures are V_A - V_B just before the strobe of the trial. The noise split at slow is 15.95 mV from the current into the capacitor and 0.39 mV from preamplifier noise mixed down by the tone (0.42 mV at tt). slow_cold and fast were not run. Two of the 20 mismatch samples at slow were run (`signoff sim -j 1 --samples 2 signoff/frontend.toml detlatch --corner slow`). Both had the same two wrong decisions as the nominal run. The optimum read 1.9 mV and 125.4 mV, START 35.1 mV and 160.2 mV, and preamp_gain was 3.77 and 2.91, so the reading's offset after auto-zero, and the gain, vary far more than the nominal figures suggest. In the first sample the auto-zero cell has most likely run out of range, since the 20 uA source at the fold sets the most negative error it can take.

## Noise estimate

ngspice transients carry no device noise, so noise_estimate_mv is an estimate from .noise. A copy of the detector's netlist brings out GP, GN, GR and the cell's gate, which the testbench holds at the levels of an operating point with the auto-zero closed, through 1 Gohm each. The controls are then set to integrate on C_A, VA is held at 0.2 V by a voltage source, and .noise gives the current into VA from 100 kHz to 2 GHz, with the preamplifier, squarer, replica, mirrors, cascodes, auto-zero cell and the bias cell's mirrors all in place. The spectrum is weighted by the window (a sinc of the window length T over the capacitance C, which an .ac run at 10 MHz gives) and by 2 sin^2(pi f D), where D is one evaluation (N + 2 cycles). This is the share of one reading in the comparison of two readings one evaluation apart, so noise that is slow against D is not counted.

Noise near 3 GHz at the squarer gates beats with the tone into the reading, and .noise at the operating point cannot show that. For a square law, the rms of that term over a window T is 2 sqrt(S_g / T) / a_g times the signal part of the reading, with S_g the differential noise density at the gates near 3 GHz (from a second .noise) and a_g the tone's differential amplitude at the gates (the .ac gain at the optimum times the sweep's LNTA output). The signal part of the optimum's reading is found from START's and the optimum's readings against their detected power in the sweep. The estimate is the root sum of squares of the two terms, and comparison_noise_pct is sqrt(2) times the estimate over the optimum's reading.

## Limits

Every detector row except the preamplifier's gain and the reading is missed at slow and tt.

The noise estimate is about ten times its budget at slow. The .noise breakdown puts most of it in the preamplifier's tail bias, which moves the common mode of the second stage's outputs. The squarer gates float between auto-zeroes and follow that common mode, while the replica gates do not (see the failure note on common-mode noise). This is a flaw of the topology, not of its sizes.

The readings two codes below the optimum are lower than the optimum's at both corners, so the two decisions on that side are wrong. The evaluations change the code every N + 2 cycles, and the bank's switch midpoints take about 0.2 us to settle. The carry runs show how far that moves a reading (28 % and 246 % at slow), which is the likely cause, so the decisions and the linearity check cannot be judged until the bank's midpoint clamp is in the top level. The transient also follows the .ac sweep only to within a few percent of the LNTA's output with trapezoidal integration at a 25 ps cap (see the failure note on gear damping).

START gains about 32 mV a cycle at slow and 180 mV a cycle at tt (window 8 against 2), and more is expected at slow_cold and fast, where START may pass VRNG within one cycle.

One run of detlatch takes about 13 minutes of one core at slow, against the three minutes that the benches' budget allows. The whole-circuit transient runs near 0.6 s per simulated nanosecond, and the sequence needs about 130 cycles at N = 8.
