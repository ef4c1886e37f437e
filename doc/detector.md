# Calibration detector

The detector squares the differential 3 f_LO voltage at the LNTA output and integrates the result on one of two equal MIM capacitors, C_A and C_B. The StrongARM latch compares the two capacitor nodes VA and VB directly, with no buffer and no copy. cal_search selects the capacitor with DET_SEL, so the held code's capacitor is left alone while the trial integrates on the other. The reading rises from VSS with detected power.

## Signal path

The preamplifier has two tailed NMOS stages with rppd loads, each with cascodes that keep the Miller load off its inputs. The first stage is AC-coupled to the LNTA output through 384 fF and biased from VBA through 5 kohm. VBA is the gate of a replica of the input devices standing on 2.3 kohm, so each tail sees about 0.23 V. The tails reject the 3 f_LO common mode that the bank's parasitics make. The second stage is AC-coupled to the first in the same way, and it drives the squarer through 200 fF.

The squarer is a quad of four NMOS units (6 um / 0.13 um) in moderate inversion, two on each gate node (GP and GN), with their drains joined. Its summed current rises with the square of the differential swing, and it also follows the common mode of the gates with the whole quad's transconductance. The replica quad has four identical units on GR, which takes the same common mode. Each second-stage output drives GR through its own 10 kohm rppd (RSP, RSN) and a capacitor equal to the squarer's coupling capacitor, and GR carries the load of GP and GN together (four units, two gate switches and twice the wire load). The two coupling ratios therefore match, and the differential signal cancels on GR. GR is a virtual ground for the differential signal, so without the resistors each output would carry the whole replica capacitor at 3 GHz (see the failure note on the replica coupling load). Each gate also goes to VBS through 3 kohm (GR through two, for its double load), a high-pass near 230 MHz. The squarer responds to a differential DC voltage at its gates as it does to the tone, and the preamplifier passes the slow differential steps that the LNTA's output makes when the bank's clamp opens, so these resistors keep them out (see the failure note on the clamp's disturbance of the detector).

Both quads drain through NMOS cascodes with the same gate bias, so their drain voltages match. The squarer current is mirrored by a PMOS mirror into the fold node XF. MPC cascodes the mirror output, and MPCS, with the same gate, holds the diode's drain at the output's level. The replica current is taken at XF directly, so the mirror's incremental gain must be one for a common-mode step to cancel (see the failure note on the mirror gain). XF also receives 20 uA from MPP and loses the replica current and the current of the auto-zero cell MK, which has its own cascode. The difference leaves XF through one of three PMOS steering cascodes, into C_A, into C_B or into the dump. The dump's cascode is a quarter of the width of the other two, so XF stays near its integration level while the dump carries only the auto-zero's residue. Every device that carries standing current at XF is cascoded, because the steering device carries only a few microamperes and its source impedance is tens of kilohm (see the failure note on the fold's conductance).

## Auto-zero

The squarer and replica gates take their DC level from VBS, the gate of a diode that is one squarer unit fed with 20 uA, through the 3 kohm resistors. While DET_AZ and DET_PRESET are both high, switches also tie GP, GN and GR to VBS (GR through two, so that its charge step matches theirs). At the same time the first stage's commutating cascodes send half of each input device's current to each output, so the tone leaves no differential signal while the output common mode stays where it will be during the search. The auto-zero cell MK sinks whatever the fold delivers beyond the 1.3 uA that MD0 takes from the dump, because its gate is tied to the dump node through a transmission gate. cal_search drops DET_PRESET one cycle before DET_AZ, so the gate switches open first and the cell stores the current that the gates give without them. The cell's gate is released about 3 ns after DET_AZ falls (an RC delay), and the commutating cascodes follow it. The commutating cascodes are also on while CLAMP is high, because the clamped bank raises the tone at the squarer 2.2 times and the extra fold current would lift XF and the dump. The tone returns when CLAMP falls, 2.5 ns before DET_INT rises. The 1.3 uA left on the steering device keeps it conducting. It integrates equally in every window, so it adds the same offset to both capacitors.

The cell stores the squarer's and replica's mismatch once per search on its 0.3 pF gate capacitor. What it leaves is the same for both capacitors during the search.

## Integration and controls

DET_RST clears the selected capacitor to VSS through a 4 um / 0.13 um switch, which clears 0.5 V within the 2.5 ns reset at slow. A half-width dummy on each capacitor, switched by the inverse of that capacitor's reset, takes back most of the switch's charge when it opens. DET_INT steers the fold current into the selected capacitor and otherwise into the dump, which a diode clamps while DET_AZ is low. While CLAMP is high outside the auto-zero, a switch empties the dump to VSS, so the level that the previous reading's current left there does not set XF for the next. DET_PRESET loads the capacitor that is not selected with VRNG through a transmission gate. Small CMOS gates inside the detector decode DET_SEL with each control, so each switch sees only its own capacitor's command.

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
| CLAMP | in | the bank's clamp. High turns on the first stage's commutating cascodes and empties the dump |

## Sequence

After EN rises, DET_AZ is held high for 20 cycles (100 ns), and DET_PRESET with it except in the last of those cycles, with DET_SEL low. This settles the bias (see the failure note on the squarer gate bias) and presets C_B to VRNG for ranging. The cycle after DET_AZ falls must not integrate. It is the cycle that clears C_A for ranging (DET_RST high). Ranging then integrates START on C_A without a break, with a strobe in the first half of every cycle from the second, as each count ends, and the window N is the last count that still reads below VRNG. The latch's kick (142 mV to 449 mV, see the latch's reference) lands on C_A while it integrates, which lifts V_A for half a cycle at every count. Each evaluation is then a settle cycle with CLAMP high in its first half and DET_RST high on the trial's capacitor in its second half, N cycles with DET_INT high and one cycle with the strobe. The bank's next code and CLAMP are applied in that strobe cycle, while V_A and V_B are frozen (the same code again at codes 0 and 63). START's evaluation, and the first step down after the step up lost, begin with an apply cycle of their own with CLAMP high.

## Levels

The reset level is VSS. The steering cascodes stay in saturation while the capacitor is below XF by about 0.1 V, about 0.6 V at 1.08 V. VRNG sits at 13/30 of VDD (0.47 V at 1.08 V), so the optimum's reading over twice the window, which the linearity check takes, stays within that range when START reads about 1.5 times the optimum.

## Results

From the schematic, with `signoff sim signoff/frontend.toml detlatch --corner CORNER`, one sample at each corner. The testbench instantiates the whole top level with the TIAs, the bond wire (1.5 nH) and the calibration tone (150 mV peak differential EMF at 3 GHz, applied from the 100 ohm source), with the LO held low. It finds the swept optimum by an .ac sweep of all 64 codes in the same circuit, then runs one transient that starts from the operating point with DET_AZ high, so the warm-up is not simulated. The controls come from PWL sources through the kit's buffers on a 200 MHz grid. After ranging, the transient stops, the schedule for the window that ranging picked replaces the sources, and the transient resumes. The four decisions compare the optimum with the codes two above and two below, each code once held and once on trial. The carry runs start with the bank settled at 32 and at 16, read that code, then the code below it, then the code again.

| Figure | Target | slow | tt | slow_cold | fast |
|---|---|---|---|---|---|
| swept_optimum (start_code) | | 25 (29) | 29 (33) | 25 (29) | 32 (36) |
| n_window | 1 to 8 | 8 | 3 | 5 | 1 |
| preamp_gain | at least 2 | 3.26 | 4.70 | 3.78 | 5.16 |
| reading_start_mv | below VRNG | 437.8 | 513.0 | 593.9 | 321.0 |
| reading_opt_mv | at least 150 | 247.3 | 310.3 | 346.8 | 243.5 |
| reading_p2_mv, reading_p1_mv | | 287.2, 265.6 | 380.3, 343.7 | 418.7, 378.0 | 280.2, 254.6 |
| reading_m1_mv, reading_m2_mv | | 243.8, 249.4 | 290.5, 278.1 | 341.7, 357.8 | 219.9, 222.8 |
| linearity_pct | within 2 | 1.54 | 0.05 | 0.31 | -1.23 |
| signal_opt_mv | | 453.1 | 275.2 | 557.7 | 150.9 |
| noise_squarer_mv, noise_mixed_mv | | 1.87, 0.97 | 1.37, 0.65 | 1.30, 0.93 | 0.84, 0.41 |
| noise_estimate_mv | | 2.11 | 1.52 | 1.59 | 0.93 |
| comparison_noise_pct | at most 1.3 | 1.20 | 0.69 | 0.65 | 0.54 |
| decision_errors | 0 | 0 | 2 | 0 | 2 |
| dv_opt_held_p2_trial_mv, dv_p2_held_opt_trial_mv (CMP should be 1) | below 0 | -38.4, -38.2 | -63.8, -64.9 | -66.8, -69.6 | -20.8, -20.1 |
| dv_opt_held_m2_trial_mv, dv_m2_held_opt_trial_mv (CMP should be 0) | above 0 | 1.89, 2.03 | -28.8, -28.3 | 10.70, 11.26 | -17.7, -17.5 |
| dv_same_code_mv (the optimum on C_A against the optimum on C_B) | near 0 | -0.36 | 4.96 | 0.08 | 16.38 |
| carry_32_pct, carry_16_pct | within 1 | -0.72, 2.75 | -0.45, -0.95 | -0.73, -0.75 | -0.06, -0.68 |
| det_ma | | 1.78 | 2.38 | 1.49 | 3.06 |
| integrator_pf (C_A with the latch and wiring) | | 0.79 | 0.73 | 0.78 | 0.68 |

The slow and tt figures come from commit 4500460 (`signoff sim signoff/frontend.toml detlatch --corner slow --samples 0 -j 1`, and the same with `--corner tt`), the slow_cold and fast figures from the same command on commit cb08564, whose netlists are the same. The dv figures are V_A - V_B just before the strobe of the trial. The decisions over 20 fixed-seed mismatch samples at slow (`make detlatch-mc`) are in the README.

The .noise breakdown at 10 MHz at slow, as noise current into C_A, is listed below. It comes from the noise deck of the same command at slow on commit f9e15a8, repeated with a per-device summary at 10 MHz. The gate resistors set the gates' baseband noise, and in exchange they keep the noise of RSP and RSN, 41 % of the variance before they were added, off GR at low frequencies.

| Contributor at 10 MHz, slow | pA/rtHz | Share of the variance |
|---|---|---|
| RHP, RHN, RHR1, RHR2 (gate resistors) | 6.60 | 40 % |
| squarer mirror MPD, MPO | 5.16 | 25 % |
| squarer and replica units | 4.75 | 21 % |
| bias chain (MB, MBN, MPB, bias cell) | 2.99 | 8 % |
| MPP | 1.88 | 3 % |
| auto-zero cell MK | 1.33 | 2 % |
| RSP and RSN | 0.41 | 0.2 % |
| total | 10.39 | |

## Noise estimate

ngspice transients carry no device noise, so noise_estimate_mv is an estimate from .noise. A copy of the detector's netlist brings out GP, GN, GR and the cell's gate, which the testbench holds at the levels of an operating point with the auto-zero closed, through 1 Gohm each. The controls are then set to integrate on C_A, VA is held at 0.2 V by a voltage source, and .noise gives the current into VA from 100 kHz to 2 GHz, with the preamplifier, squarer, replica, mirrors, cascodes, auto-zero cell and the bias cell's mirrors all in place. The spectrum is weighted by the window (a sinc of the window length T over the capacitance C, which an .ac run at 10 MHz gives) and by 2 sin^2(pi f D), where D is one evaluation (N + 2 cycles). This is the share of one reading in the comparison of two readings one evaluation apart, so noise that is slow against D is not counted. GP, GN and GR keep their 3 kohm to VBS in the copy, so the 1 Gohm holds change nothing there, and only the cell's gate is set by its hold. The breakdown shows noise from RSP and RSN, so the rppd resistors are counted.

Noise near 3 GHz at the squarer gates beats with the tone into the reading, and .noise at the operating point cannot show that. For a square law, the rms of that term over a window T is 2 sqrt(S_g / T) / a_g times the signal part of the reading, with S_g the differential noise density at the gates near 3 GHz (from a second .noise) and a_g the tone's differential amplitude at the gates (the .ac gain at the optimum times the sweep's LNTA output). The signal part of the optimum's reading is found from START's and the optimum's readings against their detected power in the sweep. The estimate is the root sum of squares of the two terms, and comparison_noise_pct is sqrt(2) times the estimate over the optimum's reading.

## Limits

The table above was made at the whole-circuit transient's former 25 ps step cap. There every detector row is met at slow_cold, and every one but the carry row at slow, while at tt and fast the decision row is missed. At tt the codes below the swept optimum read lower than the optimum (V_A - V_B of -28.9 mV and -28.3 mV), and the LNTA's own 3 GHz output in the transient was lower at code 27 than at 29. That is the trapezoidal rule at 25 ps, which rings the bond-wire LC about 3.7 % low in capacitance and so puts the transient's notch about two codes below the .ac sweep's (see the failure note on the step cap). At the present 12.5 ps cap the same command at tt on the schematic made all four decisions right, with 7.2 mV on the side two codes below, and carry_error_pct read 1.06.

The whole CI run on commit 1975385 simulated the extracted core of the first drawing at 12.5 ps, whose conversion gain was 1.8 dB below the schematic's, and the optimum read 125.5 mV at slow. The whole CI run on commit e202356 simulates the strapped drawing (270 fF on OUTP against 769 fF) with the present schedule. It made all four decisions right at every corner, with 5.4 mV the smallest margin (at tt, 8.5 mV at slow), and the optimum read 377.1, 157.7, 305.5 and 459.8 mV at tt, slow, slow_cold and fast. The comparison noise estimate is 1.70 % at slow, linearity -2.36 % at fast and carry 2.76 % at slow and 1.42 % at slow_cold, which miss their rows. The README's table holds every figure of that run.

In that run the linearity misses come from the first cycles of an integration, not from a falling slope. The optimum's readings over the twice-window evaluation, cycle by cycle, read 34.6, 27.2, 23.8 and then 23.4 to 23.1 mV at slow_cold, and 88.8, 72.1 and then 70.8 to 69.4 mV at fast, while at tt the first cycle reads 40.5 mV against a steady 35.5 mV and at slow 14.9 mV against 15.1 mV. The later increments fall by at most 2 % over the evaluation. The excess of the first cycles counts once in the full reading and once in the half-window reading, so the full reading comes out short of twice the half. The charge that follows the end of the integration (4.8 mV at slow_cold) counts in the full reading only and offsets part of it. The first-cycle excess is largest where the passives' Q is highest (slow_cold, fast), which points at the notch still building up after the clamp opens 2.5 ns before DET_INT rises, and at XF falling from its dump level as the steering cascode takes over. Neither was separated.

The carry check at slow reads code 16 over a window of one cycle, because the window is scaled down by code 16's power. The reading after the step from 15 is 2.4 mV above the reading made right after the auto-zero, and in copies of the deck the first cycle of code 16 read 80.2, 80.3, 80.7 and 81.6 mV after the auto-zero and after codes 17, 16 and 15. Some state still carries the previous code's tone over the apply and settle cycles, and it was not found. Over four cycles the same step read 0.27 % apart.

The first cycle of an evaluation still reads about 3 mV short at slow, which is most of what is left of linearity_pct. Note that the linearity figure reads the half-window point while the steering device still conducts, so the charge that follows the end of the integration is counted in the full reading only.

Each ranging count at slow adds 57.5 mV, against about 41 mV that one cycle of START should give (the optimum's steady 30.9 mV scaled by the sweep's power ratio for its signal part), so the ranging readings of START run higher than an evaluation of START would. The strobe between the counts, whose kickback lifts the lower input to about 0.39 V, is the likely cause, and it was not separated. signal_opt_mv, which the testbench derives from START's ranging reading and the optimum's reading, therefore comes out above the optimum's whole reading (453 mV against 247 mV at slow), and the noise estimate's mixed term, which scales with it, is overstated.

The gate resistors cost about 15 % of the preamplifier's gain and add the largest share of the noise. The twice-window reading reaches about 0.49 V at slow, within the steering cascodes' range.

One run of detlatch takes 11 to 13 minutes of one core at slow, tt and slow_cold (the runs above, two at a time), against the three minutes that the benches' budget allows. The whole-circuit transient runs near 0.6 s per simulated nanosecond, and the sequence needs about 130 cycles at N = 8.
