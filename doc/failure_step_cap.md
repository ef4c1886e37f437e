# Step cap of the whole-circuit transient

Case: the frontend bench ran `.tran 5p` with gear integration, which caps the step at 5 ps, and took 22 to 23 minutes a corner. The first circuit was run at tt with the cap at 20 ps and at 40 ps (`signoff sim signoff/frontend.toml frontend --corner tt` with the cap changed in a scratch copy). Neither run was faster (1601 s and 1679 s, on a machine busier than in the CI run), and at 20 ps every step down from code 33 won, so the search ran to code 25 and DONE was still low at 460 ns where the 5 ps run had stopped at 28.

Cause: with gear the step is set by the truncation error at the 3 GHz tone and at the 30 ps edges, not by the cap (the 20 ps run averaged 9.1 ps over 64,880 points). Gear also damps the bond wire's resonance (Q near 15 at 3 GHz) at any step that is a sizeable part of its period, which moves the notch and so the readings (see the failure note on gear damping in detlatch). The first detector's readings differed by less than a millivolt between codes, and the damping moved them by as much.

Fix: trapezoidal integration with the step capped at 25 ps, which follows the .ac sweep within a few percent in detlatch. The new circuit ran at about 1.3 s per simulated nanosecond at slow with trapezoidal integration, against 4.7 s with gear at 5 ps on the same machine load. The whole circuit at slow was run once with trapezoidal integration at each cap (`signoff sim signoff/frontend.toml frontend --corner slow`, with STEP_CAP at 25 ps and, in a scratch copy, at 5 ps). The 5 ps run reached 706 ns of its 790 ns and was stopped by signoff's 60-minute time-out, with no figure written. It was repeated later with a longer time-out (see the last section).

## Tone window at three caps

The tone window was later run alone at tt, in a deck of its own with code 29 and the LO and the tones from time zero, at the 25 ps cap and at 5 ps (scratch copies of the split frontend bench's tone deck, see the failure note on the bench times). HRR3 read 27.658 dB at 25 ps and 28.365 dB at 5 ps, while the conversion gain read 24.508 dB and 24.511 dB. The same deck with bridge events added by the logic clock, which set extra time points and drive nothing in the circuit, read 28.211 dB at 25 ps. HRR3 at the 25 ps cap therefore depends on the time points by several tenths of a dB, because the third-harmonic product is the small residue of the notch. A third run at a 2.5 ps cap (and 2.5 ps print step) read 28.385 dB and 24.511 dB, so at 5 ps the tone window's HRR3 is within 0.02 dB of the converged figure, and at 25 ps it lies 0.2 to 0.7 dB below it. The whole circuit's figures at 25 ps stand until the frontend's tone window is run at a smaller cap.

## Whole circuit at 5 ps

The 5 ps run at slow was repeated on commit 05494ad with the bench's time-out raised to 240 minutes in a scratch copy (`signoff sim signoff/frontend.toml frontend --corner slow`, STEP_CAP at 5 ps). Its transient took 47 minutes on a machine shared with other simulations. The table sets it against the same commit's CI run at 25 ps.

| Figure | 25 ps | 5 ps |
|---|---|---|
| cal_code (swept optimum 25, START 29) | 28 | 29 |
| cal_time_ns | 400.1 | 350.1 |
| hrr3_db | 26.627 | 26.352 |
| conv_gain_db | 23.290 | 23.217 |
| power_mw | 12.070 | 12.069 |

At 5 ps the search lost the trials at 30 and at 28 and kept START, where at 25 ps it won at 28. The decisions of that detector therefore changed with the simulator's time points, which fits readings that differ between neighbouring codes by less than the transient's error at 25 ps. HRR3 and the conversion gain at each cap are read at a different code, so they are not a comparison of the cap alone. The step cap is not settled for the calibration: a detector whose readings differ between codes by more than the few percent that the 25 ps transient moves them is needed before the decisions can be trusted at that cap.

## Frequency warping at 25 ps

Case: with the detector of the clamp fix (see the failure note on the clamp's disturbance), detlatch at tt read the codes one and two below the swept optimum lower than the optimum (291 and 278 mV against 310 mV at code 29), so both decisions on that side were wrong. The .ac sweep of the same circuit puts code 27 about 9 % higher in power than code 29. The same pattern shows at fast.

Cause: the trapezoidal rule at a fixed step h makes a continuous LC resonance at ω0 ring at (2/h) atan(ω0 h / 2) instead. At h = 25 ps and 3 GHz the notch of the simulated circuit lies where the real one would need about 3.7 % less capacitance, which is about 1.7 codes of the bank (40 fF a code), so the transient's optimum sits below the .ac one. The shift goes with h squared. The LNTA, bond wire, bank and detector of the caltone deck at tt (netlists of the CI run on commit dcfe669), driven with the 150 mV calibration tone and read over 30 to 50 ns of a 50 ns transient, show it at codes 27, 29 and 31. The .ac column is the differential output per volt of input.

| Codes 27, 29, 31 | Output at 3 GHz |
|---|---|
| .ac | 160.4, 153.4, 167.7 mV/V |
| transient, simulator's own steps | 26.17, 25.16, 27.47 mV |
| transient, 10 ps cap | 25.87, 25.23, 27.81 mV |
| transient, 25 ps cap | 24.52, 26.46, 30.68 mV |

At 25 ps code 27 is the lowest of the three, while the others agree with the .ac sweep that the optimum lies between 28 and 29.

Fix: the whole-circuit transients of frontend and detlatch are capped at 12.5 ps, where the shift is a quarter of that at 25 ps (about 0.4 code).

On the schematic at tt, in a scratch copy of commit 55b496f with the cap at 12.5 ps, `signoff sim signoff/frontend.toml frontend --corner tt` left code 28 against the swept optimum 29 in 400 ns (21.3 minutes), and `signoff sim signoff/frontend.toml detlatch --corner tt` made all four decisions right, with 7.2 mV on the side two codes below (21.4 minutes, against about 12 at 25 ps). The whole CI run on commit 1975385, with the cap at 12.5 ps and the extracted core, left the swept optimum at tt, slow and slow_cold and one code below it at fast, and detlatch made every decision right at every corner (README).
