# Calibration time with a landing one code low

Case: `make frontend-mc` on commit b511af0 ran the whole circuit at slow with the core's schematic, nominal and with three fixed-seed mismatch samples. The swept optimum was 26 and START 30 in every run. Each search tried 31, then 29 down to 24, judged 25 better than 26, and had not raised DONE when the testbench's sequencer started the LO 620 ns after CAL_EN. calibration_done and calibration_time were missed in all four runs, although the code left (25) is within one code of the optimum.

## Cause

At slow the ranging picks the longest window, eight cycles, so every evaluation takes eleven cycles (apply, settle, eight to integrate, strobe), 55 ns. The auto-zero, the preset and eight ranging counts of two cycles take about 200 ns before the first evaluation. From START = optimum + 4 an exact landing needs seven evaluations (START, the step up, four steps down to the optimum and the losing step below it) and ends at 585 ns, which is the figure of the CI run on the extracted core. When the search takes the code below the optimum, it needs an eighth evaluation and ends near 640 ns. The 600 ns limit therefore holds only for an exact landing at slow.

The settle cycle is what makes an evaluation N + 3 cycles instead of the N + 2 of the architecture. It cannot go, because the bank's finger gates need the clamp for 7.5 ns after a carry (see the failure note on the clamp opened at the middle of the apply cycle).

## Fix

Not built. Two changes would save 30 to 40 ns each at slow. The next trial code can be applied at the start of the strobe cycle, while V_A and V_B are frozen, and kept when the trial wins, so only the first step down after the step up loses pays a separate apply cycle. The ranging can integrate START without the frozen strobe cycles, strobing in the second half of each counting cycle. Both change cal_search, the detector's bench schedule and the directed logic test, and both need the detector bench at every corner again.
