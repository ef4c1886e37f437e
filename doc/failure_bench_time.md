# Whole-circuit bench times

## Case

In the CI run on commit 05494ad the frontend bench took 32 to 47 minutes a corner and gainloss 23 to 25 minutes at tt and slow, and gainloss ran past its 45-minute time-out at slow_cold and fast. The architecture asks at most 20 and 10 minutes. The times below are read from the file times in that run's folders, with about eight simulations sharing the 8 cores.

| Bench, corner | 64-code sweeps | Transients | Whole bench |
|---|---|---|---|
| frontend, tt | 6.6 min | 24.8 min (791 ns) | 32 min |
| frontend, slow | 8.4 min | 24.1 min | 33 min |
| frontend, slow_cold | 21.9 min | 22.4 min | 44 min |
| frontend, fast | 24.9 min | 22.3 min | 47 min |
| gainloss, tt | 6.4 and 4.6 min | 4.6, 5.2 and 2.6 min (80 ns each) | 23 min |
| gainloss, slow | 7.9 and 5.5 min | 4.6, 4.6 and 2.6 min | 25 min |

## Cause of the slow sweep

Every `ac` of the sweep computes a new operating point, and the preamble skips the direct Newton attempt (noopiter) because it never converges from the simulator's own first guess. Trial operating points of the sweep deck at tt, code 0, in a scratch folder, show where the time goes.

| Operating point | Outcome |
|---|---|
| direct Newton only (gminsteps and srcsteps 0) | every node voltage NaN, then the transient operating point fails after 160 s |
| default stepping (noopiter) | dynamic gmin stepping, about 560 iterations, 4 s |
| nodesets on every node from a solved operating point | direct Newton, 4 iterations |
| nodesets on the detector's nodes and the top level's nets only | direct Newton, 23 iterations |
| nodesets on every node except the detector's | gmin stepping again |
| nodesets on any one block alone | gmin stepping again |

The detector's nodes therefore stop the direct iteration. Its squarer gates sit behind coupling capacitors at about 0.17 V, a level set only by leakage and the 1 Tohm shunts, and its bias chain is switched by CAL_EN. At tt and slow dynamic gmin stepping finished every code in the CI run's sweeps, while at slow_cold and fast both kinds of gmin stepping failed at every code and source stepping finished it, which made those sweeps three times longer. A separate finding for detlatch is that its sweep carries nodesets but keeps noopiter, and with noopiter the nodesets do not shorten the operating point (a scratch sweep with both ran gmin stepping at every code it reached before it was stopped).

## Fix of the sweep

The sweep first solves code 0 once with the usual stepping and writes the node voltages (`write` with filetype=ascii). The sweep deck then carries them as .nodeset lines and leaves noopiter out, so each code converges by direct Newton from code 0's solution in about 13 iterations. The compact models' internal nodes (names with #) take no nodeset and are left out. A code whose direct attempt failed would fall back to gmin stepping, so no code can be lost this way.

The detected outputs of all 64 codes at f_LO and 3 f_LO agree with the CI run's sweeps within 2.4e-7 relative at every corner, and the optima are the same. Each sweep below was run through the bench's own `sweep()` in a scratch folder, with the CI run's netlists and corner headers.

| Sweep | Optimum, CI run | Optimum, nodesets | Time, CI run | Time, nodesets |
|---|---|---|---|---|
| tt, 1.5 nH | 29 | 29 | 6.6 min | 25 s |
| slow, 1.5 nH | 25 | 25 | 8.4 min | 23 s |
| slow_cold, 1.5 nH | 25 | 25 | 21.9 min | 28 s |
| fast, 1.5 nH | 32 | 32 | 24.9 min | 35 s |
| slow, 1.2 nH | 35 | 35 | 5.5 min | 22 s |

## Fix of the gainloss transients

The gainloss transients settle 20 ns instead of 30 ns before their 50 ns window. On the CI run's records at tt the gain moved by 0.002 dB (open branch) and 0.003 dB (tuned) between the two settling times.

## Runs

These runs shared the machine with other simulations (load 4 to 6 on 8 cores). The CI run's figures are on commit 05494ad, whose circuit and benches are those of this change apart from the sweep and the settling time.

| Run | Command | Time | Figures |
|---|---|---|---|
| gainloss before, tt | `signoff sim signoff/frontend.toml gainloss --corner tt` | 19.4 min | loss_15_db 1.647 (29), loss_12_db 2.255 (39), gain_open_db 26.157 |
| gainloss after, tt | the same | 8.8 min | 1.648 (29), 2.256 (39), 26.155 |
| gainloss after, slow | `signoff sim signoff/frontend.toml gainloss --corner slow` | 8.8 min | 1.883 (25), 2.659 (35), 25.442, against 1.884 (25), 2.662 (35), 25.449 in the CI run |
| gainloss after, fast | `signoff sim signoff/frontend.toml gainloss --corner fast` | 8.2 min | 1.356 (32), 1.914 (44), 26.544, where the CI run reached only 1.356 (32) |
| frontend after, tt | `signoff sim signoff/frontend.toml frontend --corner tt` | 21.6 min (sweep 20 s, transient 21.3 min) | hrr3_db 28.148, conv_gain_db 24.516, power_mw 14.695, cal_code 29, swept_optimum 29, cal_time_ns 290, the same as in the CI run |

## What is still slow

The frontend's transient simulated 791 ns at a 25 ps cap, 22 to 25 minutes a corner in the CI run, because the LO and the tones started at a fixed 660 ns. They now start on RUN and the transient stops 135 ns later (see the failure note on the tone window's start), which took the bench from 21.4 to 18.0 minutes at tt and from 18.1 to 15.7 minutes at fast. At slow RUN rises about 632 ns into the run, so that corner gains little. The gainloss transients are set by the LO's 30 ps edges, which the simulator follows with steps near 8 ps, so its three 70 ns transients come to about 11 minutes at the CI run's load, estimated from that run's 80 ns transients. Caltone's 240 ns transient at its 5 ps cap still takes 9 to 10 minutes a corner (see the failure note on the block bench times).

A split frontend bench was tried at tt and is kept out. The calibration transient stopped a few ns after RUN (`stop when`, which leaves the data intact although ngspice prints "Too many iterations without convergence" at the pause), and the tone window ran in a deck of its own with the code that the search left. It took 12.2 minutes (`signoff sim signoff/frontend.toml frontend --corner tt`) and gave the same code (29), calibration time (290 ns), gain (24.508 dB) and power (14.688 mW), but HRR3 of 27.658 dB against 28.148 dB. The tone windows below, at tt with code 29 and each run from a scratch copy of the bench's decks, show that the difference comes from the simulator's time points and not from the circuit's state.

| Tone window | HRR3 | Conversion gain |
|---|---|---|
| single transient, LO at 660 ns (CI run) | 28.148 dB | 24.516 dB |
| single transient, LO at 400 ns | 28.147 dB | 24.516 dB |
| own deck, from its operating point | 27.658 dB | 24.508 dB |
| own deck, detector's node voltages held at the end of the calibration in its operating point | 27.610 dB | 24.502 dB |
| own deck after 300 ns of the calibration tone | 27.598 dB | 24.513 dB |
| own deck with the logic clock through an adc_bridge, unconnected to the circuit | 28.211 dB | 24.512 dB |
| own deck, step capped at 5 ps | 28.365 dB | 24.511 dB |
| own deck, step capped at 2.5 ps | 28.385 dB | 24.511 dB |

The clock's bridge events add time points and nothing else, and they move HRR3 by 0.55 dB, so at the 25 ps cap HRR3 carries an error of several tenths of a dB that depends on which other sources set time points. The tone window alone took about 5 minutes at 25 ps, 9.2 at 5 ps and 13.1 at 2.5 ps on the shared machine. The split bench is in the project's history, reverted, until the tone window's step cap is settled (see the failure note on the step cap).

## Where a time point goes

A copy of the whole-circuit transient deck (schematic core, tt, 12.5 ps cap, from a frontend run folder) was run for its first 40 ns with `rusage all` after the transient. It took 3325 time points and 10111 Newton iterations, about three a point, in 64 s of transient analysis. Of those, 55 s went into loading the matrix, 4.2 s into factoring it and 1.4 s into solving it. The flattened deck holds 533 PSP transistors (162 in the bank's schematic, 148 in the detector, 42 in the bias cell, 50 in the TIAs and 64 in the kit's buffers). The merged extracted core has 112 against the schematic core's 190. Device evaluation therefore sets the bench time, and a faster linear solver would not help. The CI run on commit e202356 took 50.3 minutes, with frontend at 22 to 27 minutes a corner, after the search's evaluations lost their separate apply cycle.
