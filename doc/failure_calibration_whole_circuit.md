# Calibration on the whole circuit

The frontend bench runs cal_search in d_cosim against the transistor-level LNTA, notch, detector and latch at tt, with START four codes above the swept optimum (29). Each attempt below is one whole-circuit transient at tt, and the waveforms of C_INT, C_HOLD, CMP and CODE were read at every strobe.

## Attempt 1: detector without a preamplifier
Case: the search climbed from 33 to 41 and had not raised DONE when CAL_EN fell, so the bench failed. HRR3 at the code left in the bank (40) was 22.3 dB.
Cause: the signal part of V_INT was about 13 mV at the optimum, so a 5 % code step was below the copy pedestal and the latch's error, and nearly every new code won.
Fix: an RF preamplifier ahead of the squarer (doc/detector.md).

## Attempt 2: detector with the preamplifier
Case: the search measured START (33), lost at 34, lost at 32 and stopped at 33, a miss of 4 codes. HRR3 was still 27.4 dB, which is the case that the project's row calibration_transistors was added for.
Cause: two faults. The detector is powered by CAL_EN and was still settling during ranging, so the first counts read far below the reset level and ranging chose the longest window. Every evaluation then drove C_INT into the top of its range, and the compressed readings differed by less than the latch's error. The replica quad's gates were also held at a DC bias, so the 3 f_LO common mode at the LNTA output, which the bank's parasitics make about as large as the differential residue near the optimum, was squared as if it were signal.
Fix: cal_search waits 16 cycles (80 ns) after CAL_EN before it presets C_HOLD, and the replica gates are coupled from both preamplifier outputs, so the replica follows the input common mode and only the differential voltage is squared.

## Attempt 3: warm-up, common-mode tracking and the mended latch
Case: with the warm-up, the replica gates coupled from both preamplifier outputs and the StrongARM of doc/failure_latch_hysteresis.md, the search at tt measured START (33), lost at 34, then stepped down through 32 to 28 and stopped when 27 lost. It left code 28, one code from the swept optimum. This was first run on a copy of the netlist (build/work, not kept), and the frontend bench's own run at tt is in the README.
Ranging still reads 549, 625, 645 and 651 mV, so the window is the longest and the evaluations sit near the top of the integrator (650 to 675 mV), where the readings are compressed. The integrator's top at tt (about 0.69 V, set by the PMOS cascode's gate at 0.3 VDD) lies below VRNG (0.76 V), so ranging cannot reach VRNG. A run with VRNG moved to VDD/2 chose a window of one cycle, and the search stopped at 32, three codes away, so VRNG stays at 19/30 of VDD until the integrator's range is widened.

## Attempt 4: two integrating capacitors compared directly
Case: with the detector rebuilt around C_A and C_B, the auto-zero and the bank's midpoint clamp, the whole CI run on commit 05494ad (frontend at every corner) left code 29 on the swept optimum at tt, 31 against 32 at fast, 27 against 25 at slow_cold and 28 against 25 at slow, where the search measured START (29), lost at 30, won at 28 and lost at 27. DONE rose 260 to 400 ns after CAL_EN.
Cause: not settled. The detector's comparison noise estimate is 12.9 % of the optimum's reading at slow, which no transient shows, but the transient's own readings near the optimum also place the code two below the optimum under it in detlatch at slow and tt; the clamp's release at the start of each reading and the preamplifier's common mode are the candidates (see doc/detector.md and the failure note on the clamp release).
Fix: open.

## Attempt 5: clamp opened before the integration
Case: with the bank's clamp on a pin of its own, high from the code change to the middle of a new settle cycle so that it opens 2.5 ns before DET_INT (see the failure note on the bank clamp released as the reading starts), frontend at slow (`signoff sim signoff/frontend.toml frontend --corner slow`) made the same decisions as in attempt 4 and left code 28 against 25. DONE rose 420.1 ns after CAL_EN at N = 8.
Cause: not settled. detlatch at slow, with the clamp and with CLAMP held low, makes the same two wrong decisions with 1 to 4 mV of the right sign before the strobe, and reads the code one below the optimum lower than the optimum in both. The clamp pulse adds 54.9 to 57.0 mV to every reading.
Fix: open.

## Attempt 6: replica on the outputs' common mode and a PMOS-input latch
Case: with the detector's replica gates following the preamplifier's output common mode (comparison noise estimate 0.99 % at slow) and the StrongARM's NMOS input pair replaced by a PMOS pair that decides at the readings' common mode (see the failure note on the latch's input common mode), the whole CI run on commit dcfe669 left code 27 against the swept optimum 29 at tt, 25 against 25 at slow, 30 against 25 at slow_cold and 32 against 32 at fast. DONE rose after 430, 585, 300 and 280 ns. HRR3 read 28.89, 28.50, 25.04 and 28.13 dB. Before the latch was replaced (commit d182f12), `make frontend-mc` left 26 against 25 at slow in the nominal run and 25, 27 and 29 against 25 in three mismatch samples.
Cause: not settled. At slow the search now lands on the optimum, and detlatch at slow makes every decision right. At tt the code two below the optimum reads lower than the optimum's in detlatch, and the first cycles of every window integrate more than the rest, so the readings' linearity (-8.9 % at slow, -16.7 % at tt) leaves the comparisons near the optimum biased. At slow_cold the search moved above START, which no reading of the sweep supports.
Fix: open.

## Attempt 7: clamp disturbance mended, 12.5 ps step cap, extracted core
Case: with the detector of the failure note on the clamp's disturbance (the preamplifier commutated while CLAMP is high, squarer gates on 3 kohm, dump emptied while clamped), the whole-circuit transients capped at 12.5 ps (see the failure note on the step cap) and the whole-circuit benches on the extracted core, the whole CI run on commit 1975385 left code 21 on the swept optimum 21 at tt, 19 on 19 at slow and at slow_cold, and 24 against 25 at fast. DONE rose after 585, 585, 585 and 500 ns, and HRR3 read 29.12, 29.78, 29.78 and 28.60 dB.
Cause: two faults, both mended. The clamp pulse left the fold node, the dump node and the preamplifier's couplings disturbed at the start of every reading, so the first cycles integrated more. At a 25 ps cap the trapezoidal rule also placed the transient's notch about two codes below the .ac sweep's, so at tt the detector's readings fell below the optimum two codes down. On the schematic, frontend at tt at 12.5 ps (`signoff sim signoff/frontend.toml frontend --corner tt`, scratch copy of commit 55b496f with the cap changed) had already landed one code from the optimum (28 against 29) in 400 ns.
Fix: as described in the two notes. The calibration over mismatch (`make frontend-mc`) has not been run with this detector.
