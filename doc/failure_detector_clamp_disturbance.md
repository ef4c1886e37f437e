# Bank clamp disturbed the detector's first cycles

Case: `signoff sim signoff/frontend.toml detlatch --corner slow --samples 0 -j 1` on commit 07d21e5 integrated about 73 mV and 42 mV in the first two cycles of every evaluation of the optimum, against 29.6 mV in the steady cycles. It gave linearity_pct -8.90, carry_32_pct 4.06 and carry_16_pct 10.62. The decisions were right (dv_opt_held_m2_trial_mv 1.90, dv_m2_held_opt_trial_mv 0.89), comparison_noise_pct was 1.047 and reading_opt_mv 293.5.

## Cause

The cause was found in copies of the testbench's transient deck (one evaluation of code 25 after another at slow, with the detector's nodes saved and averaged over one period of the tone). Three effects add up.

While CLAMP is high the bank is no longer a series LC, and the tone at the squarer's gates is 2.2 times larger. The fold then delivers more than the dump takes, so XF rises from 0.745 V to 0.94 V and the dump node D from 0.56 V to 0.90 V. When DET_INT steers XF into the capacitor, XF falls back with a time constant near 3 ns and its charge lands on the capacitor.

The LNTA's differential DC output follows the tone at its output, because the bank loads one side only. At code 25 at slow it sits at -26 mV and moves to +5 mV while the bank is clamped, and with the tone removed it does not move at all. When the clamp opens it returns with a time constant near 2 ns, 2.5 ns before DET_INT rises. Both high-pass couplings of the preamplifier pass this step, and the squarer's floating gates take the second stage's output without a high-pass of their own. The gates saw -104 mV of differential DC at the start of the integration, then an overshoot of about +15 mV that decayed over 20 ns, against a tone of 75 mV peak. The squarer responds to a differential DC voltage as it does to the tone. At tt, with the commutation below in place, the step was 42 mV at the LNTA and -124 mV at the gates.

The 2 um / 0.2 um reset switch did not clear C_A or C_B within the 2.5 ns reset at slow. From 480 mV it left 20 mV at the testbench's reference point 0.2 ns before DET_INT, and cleared most of that after it. A trial whose capacitor had held a high reading therefore read about 17 mV low, and the linearity check saw it as a first cycle short by that much.

## Attempts

Each row is one copy of the deck at slow (code 25, two evaluations of the optimum on C_A and then on C_B, window 8). The figures are the first four increments of the second evaluation against a steady 29.6 mV. The same copies at tt (code 29, window 6) read 79.5, 95.3, 94.5 and 94.2 mV with the gate resistors and 99.3, 98.8, 97.1 and 96.8 mV with the narrower dump cascode as well.

| Change | First increments, mV | Result |
|---|---|---|
| none | 71.9, 41.8, 31.8, 30.1 | the case above |
| commutating cascodes on while CLAMP is high | 18.8, 32.1, 31.7, 30.2 | excess gone, and the reset residue then showed as a deficit |
| the same, preamplifier input bias 5 kohm down to about 600 ohm | 2.4, 17.1, 17.6, 17.6 | the step no longer reached the gates, but the bias resistors loaded the LNTA and the steady increment fell to 17.6 mV |
| commutation while CLAMP or DET_RST is high, 4 um / 0.13 um reset | 13.0, 31.0, 30.9, 30.0 | the first stage's input still held -9 mV of the step when the commutation ended, and the gates saw -67 mV after it. XF started 90 mV below its level |
| the same with CLAMP in the apply cycle only and DET_RST for the whole settle cycle | 8.0, 28.5, 29.9, 29.8 | worse, XF longer without the tone |
| commutation while CLAMP is high, 4 um / 0.13 um reset | 23.5, 32.1, 31.6, 30.2 | kept (commit 9e6a5d3) |
| the same, 3 kohm from each squarer gate to VBS | 13.5, 28.2, 28.3, 28.3 | the step's tail gone, but the first cycle 15 mV short (XF 30 mV below its level at the start and the reset switch's charge) |
| the same, dump cascode 1 um instead of 4 um | 23.5, 31.6, 30.9, 30.9 | kept (commit fa8b051) |
| the same, half-width dummies on the reset switches | 27.7, 31.4, 30.7, 30.7 | kept (commit f9e15a8) |

With the commutation and the reset switch alone, `signoff sim signoff/frontend.toml detlatch --corner slow --samples 0 -j 1` on commit 9e6a5d3 gave linearity_pct 1.21, no wrong decision (dv_opt_held_m2_trial_mv 2.56, dv_m2_held_opt_trial_mv 3.04), carry_32_pct -1.07, carry_16_pct 7.96, comparison_noise_pct 1.315 and reading_opt_mv 240.4. The first cycle was 6 mV short and the next three together 5 mV long, because the rest of the step still reached the gates. The same command at tt gave linearity_pct -3.68, carry_error_pct 0.24 and comparison_noise_pct 0.646, with the first increments 128, 119, 112, 108, 107 and 105 mV, because at tt the rest of the step was larger. The noise row missed at slow because the optimum's reading had lost the clamp's excess and because the testbench's estimate of its signal part rose to 354 mV (see below).

## Fix

The fix is in the detector, and the top level carries CLAMP to it. The netlists of the testbenches that instantiate the detector alone (notch, caltone, core_notch and the noise deck of detlatch) tie the new pin low.

- CLAMP reaches the detector (a new pin, driven from the same buffer as the bank's) and turns on the first stage's commutating cascodes, so the squarer never sees the clamped bank's tone.
- Each squarer gate goes to VBS through 3 kohm (GR through two), a 230 MHz high-pass, so the preamplifier's baseband transients after the clamp opens do not reach the squarer. The dump cascode is a quarter of the steering cascodes' width, so XF stays near its integration level while the dump carries only the auto-zero's residue.
- The reset switches are 4 um / 0.13 um, which clear 0.5 V within the 2.5 ns reset at slow, and a half-width dummy on each capacitor, switched by the inverse of its reset, takes back the switch's charge.

With the gate resistors noise_squarer_mv fell from 2.11 mV to 1.88 mV at slow. The resistors cost about 15 % of the preamplifier's gain at 3 GHz, measured at the second stage's output, because they load it through the coupling capacitors.

| Run (command above, corner) | Commit | linearity_pct | decision_errors | carry_32_pct, carry_16_pct | comparison_noise_pct | reading_opt_mv |
|---|---|---|---|---|---|---|
| slow | 07d21e5 (before) | -8.90 | 0 | 4.06, 10.62 | 1.047 | 293.5 |
| slow | 9e6a5d3 | 1.21 | 0 | -1.07, 7.96 | 1.315 | 240.4 |
| tt | 9e6a5d3 | -3.68 | 2 | 0.13, 0.24 | 0.646 | 370.4 |
| slow | fa8b051 (gate resistors, dump cascode) | 2.38 | 0 | -0.63, 3.73 | 1.223 | 245.3 |
| tt | fa8b051 | 0.87 | 2 | -0.49, -0.91 | 0.705 | 307.9 |

At fa8b051 the slow evaluations read 23.1 mV in the first cycle and 31.6 mV and then a flat 30.9 mV in the following ones. About 4.5 mV of the first cycle's deficit was the reset switch's turn-off charge, which the dummies of commit f9e15a8 take back.

With the dummies (commit f9e15a8) the first cycle at slow read 27.7 mV against a steady 30.7 mV in a copy of the deck. The carry check at slow reads code 16 over one cycle, and its first cycle depended on the code read before: 80.2, 80.3, 80.7 and 81.6 mV after the auto-zero and after codes 17, 16 and 15 in a copy of the deck with a window of four cycles. Part of that was the dump node, which keeps the level of the previous reading's current through the clamp (0.69 V falling to 0.49 V) and sets XF through the narrow dump cascode. Commit 4500460 empties the dump while CLAMP is high outside the auto-zero.

| Run (command above, corner) | Commit | linearity_pct | decision_errors | carry_32_pct, carry_16_pct | comparison_noise_pct | reading_opt_mv |
|---|---|---|---|---|---|---|
| slow | f9e15a8 (reset dummies) | 1.47 | 0 | -0.60, 3.57 | 1.201 | 247.8 |
| tt | f9e15a8 | -0.05 | 2 | -0.43, -0.84 | 0.691 | 311.0 |
| slow_cold | f9e15a8 | -1.79 | 0 | 1.30, 0.78 | 0.609 | 362.4 |
| slow | 4500460 (dump emptied) | 1.54 | 0 | -0.72, 2.75 | 1.204 | 247.3 |
| tt | 4500460 | 0.05 | 2 | -0.45, -0.95 | 0.692 | 310.3 |
| slow_cold | cb08564 (same netlists) | 0.31 | 0 | -0.73, -0.75 | 0.649 | 346.8 |
| fast | cb08564 | -1.23 | 2 | -0.06, -0.68 | 0.542 | 243.5 |

## Left open

The carry check at slow (2.75 %) is still missed. The rest of the first cycle's dependence on the previous code was not traced. At tt the two decisions on the side below the optimum are wrong because the LNTA's own 3 GHz output in the transient is lower at code 27 than at code 29 (24.8 mV against 27.1 mV with CLAMP held low), against the .ac sweep, so the detector reads what the LNTA gives. fast shows the same pattern with a window of one cycle.

The noise row is met, but its estimate is overstated. Each ranging count at slow adds 57.5 mV, against about 41 mV that one cycle of START should give (the optimum's steady 30.9 mV scaled by the sweep's power ratio for its signal part), so START's ranging reading runs higher than an evaluation of START would. The strobe between the counts, whose kickback lifts the lower input to about 0.39 V, is the likely cause, and it was not separated. The testbench derives the signal part of the optimum's reading from START's ranging reading, and it came out at 453 mV against a whole reading of 247 mV at slow. Before the fix the clamp's excess in the evaluations hid this.
