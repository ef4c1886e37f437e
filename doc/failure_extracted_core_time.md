# Whole circuit too slow on the extracted core

Case: the whole-circuit benches were moved to the drawn core by giving core its layout key in signoff/frontend.toml (capacitance-only extraction, as in signoff/core.toml), instantiating it in the top level in place of lnta and capbank, and dropping the estimated wire loads of BWP, BWN and XN. `signoff sim signoff/frontend.toml frontend --corner slow` on that change (branch extracted, commit 2c2d6dd, run before the sweep started from code 0's operating point) was stopped by the 100-minute time-out. Its sweep took 50 minutes and its transient reached 723 ns of 791 ns in 49 minutes. The schematic's transient at a 5 ps cap, run at the same time on the same machine, finished all 791 ns in 47 minutes.

Cause: the transient on that netlist ran about twice as slowly per simulated nanosecond as on the schematic at the same 25 ps cap. The time goes to the device models rather than to the 1,632 extracted capacitors, since the core's own row below runs three times as fast with the same capacitors and the devices merged. Magic writes every finger and every MIM unit as an instance of its own, so its netlist of the core (build/extracted/core.spice, `make pex`) holds 1,277 devices (658 nmos, 209 pmos, 327 cap_cmim and 83 rppd) where the schematics of lnta and capbank hold about 122.

## Fix

tools/merge_parallel.py reads Magic's netlist and writes build/extracted/core_merged.spice, in which the instances of one model with the same parameters on the same nets are one instance with m. Source and drain count as an unordered pair. A merged transistor gets, at each of its nets, the mean of the junction areas and perimeters that its fingers present there, with the drain and source values of a reversed finger exchanged, so m times the mean is exactly the sum. The kit computes all four junctions itself where as is zero (in this netlist only the shorted dummies), so such devices are merged only with each other. The extracted capacitors and Magic's 1e15 ohm resistors on floating nets are kept as written. The 1,277 devices become 211.

`make pex-merged` runs a fresh `signoff extract signoff/core.toml core` and then the merge, and `make test` runs it before `signoff run`. signoff/frontend.toml names the merged file as the core's `extracted` netlist, which signoff matches against the schematic (netgen reports a unique match) before each run. The top level instantiates core in place of lnta and capbank and has lost the wire loads of BWP, BWN and XN. The block benches (notch, caltone, capbank, carry, loops and the rest) keep the schematics.

A merged group shares one mismatch draw in ngspice, so the merged netlist stands for the extracted core at the nominal corners only. The mismatch runs (`make frontend-mc`, `make detlatch-mc`) pass --schematic and simulate the core's schematic. Magic's own netlist keeps a draw for each finger, but its frontend transient runs past the bench's time-out.

## Runs

The core's own row at slow, on Magic's netlist and on the merged one (the second through a scratch copy of signoff/core.toml whose core has `extracted = "build/extracted/core_merged.spice"`), `signoff sim CONFIG core_row --corner slow --samples 0 -j 1`, both at once:

| Figure | Magic's netlist | Merged |
|---|---|---|
| core_row_code | 19 | 19 |
| core_rejection_db | 16.2037 | 16.2037 |
| core_loss_ac_db | 1.22834 | 1.22834 |
| core_hrr3_ac_db | 24.4754 | 24.4754 |
| run time | 150 s | 50 s |

The whole-circuit benches, each from the worktree's root with `--samples 0 -j 1`, two runs at a time on a shared machine. The merged column is this change. Magic's netlist was run, at the same time as detlatch, through a scratch copy of signoff/frontend.toml whose core has `extracted = "build/extracted/core.spice"`. The schematic column was run at the same time as the merged one with --schematic, so it has neither the extraction nor the top level's former 15 fF loads on BWP, BWN and XN.

| gainloss at slow | Extracted core (merged) | Extracted core (Magic's netlist) | Schematic, same time | Schematic, CI run on dcfe669 |
|---|---|---|---|---|
| loss_12_db (code) | 2.556 (29) | not reached | 2.644 (35) | 2.659 (35) |
| loss_15_db (code) | 1.810 (19) | 1.809 (19) | 1.962 (26) | 1.883 (25) |
| gain_open_db | 23.351 | not printed | 25.447 | 25.442 |
| transients of 70 ns | 152, 181 and 190 s | 532 and 563 s, then 61 ns of the third | 138, 168 and 171 s | |
| whole bench | 9.9 min | stopped by its 30-minute time-out | 9.0 min | 9 to 10 min |

| frontend at tt | Extracted core (merged) | Schematic, same time | Schematic, CI run on main |
|---|---|---|---|
| hrr3_db | 29.266 | 28.67 | 28.95 |
| conv_gain_db | 22.763 | 24.582 | 24.65 |
| power_mw | 14.703 | 14.702 | 14.70 |
| swept optimum, start code | 21, 25 | 29, 33 | |
| cal_code | 20 | 28 | 27 |
| cal_done | 0 | 1 | 1 |
| cal_time_ns | 620 (stopped) | 400 | 430 |
| transient | 778 ns in 23.1 min (1.78 s/ns) | 578 ns in 16.4 min (1.70 s/ns) | |
| whole bench | 24.0 min | 16.9 min | about 18 min |

| detlatch at slow | Extracted core (merged) | Schematic, CI run on dcfe669 |
|---|---|---|
| swept optimum, window cycles | 19, 8 | |
| preamp_gain | 3.826 | 3.826 |
| reading_opt_mv | 128.82 | 293.5 |
| decision_errors | 2 | 0 |
| comparison_noise_pct | 2.326 | 1.047 |
| linearity_pct | -13.92 | -8.901 |
| carry_error_pct | 30.36 | 10.62 |
| whole bench | 14.5 min | 9 to 10 min |

Magic's netlist runs the whole-circuit transient 3.1 to 3.5 times as slowly as the merged one and agrees with it within 0.001 dB where both finished. With the merged netlist the transient runs within about 5 to 10 % of the schematic's time per simulated nanosecond. The frontend bench at tt is longer because the calibration is. On the extracted core every evaluation of the search takes 55 ns against 30 ns on the schematic (a window of 8 cycles against 3, since ranging sets the window from START's reading, which is weaker here), and DONE had not risen when the sequencer ended the search at 620 ns, with the code back at 20. The extraction of that drawing found 769 fF on OUTP against the 40 fF that the schematic estimates, 283 fF of it to BWP. The strapped drawing that replaced it has 270 fF (see the failure note on the cascode coupling in the drawn LNTA). That coupling is the likely cause of the lower conversion gain (1.8 dB at tt, 2.1 dB in gain_open_db at slow), and the wiring capacitance on the branch that of the lower optimum code, but no run has separated the two.

The detector's rows at slow move further from their limits on the extracted core. The optimum reads 128.8 mV against the 150 mV that detector_reading asks, and the code two below the optimum reads lower than the optimum, so two of the four decisions are wrong.
