# Calibration time with a landing one code low

Case: `make frontend-mc` on commit b511af0 ran the whole circuit at slow with the core's schematic, nominal and with three fixed-seed mismatch samples. The swept optimum was 26 and START 30 in every run. Each search tried 31, then 29 down to 24, judged 25 better than 26, and had not raised DONE when the testbench's sequencer started the LO 620 ns after CAL_EN. calibration_done and calibration_time were missed in all four runs, although the code left (25) is within one code of the optimum.

## Cause

At slow the ranging picks the longest window, eight cycles, so every evaluation takes eleven cycles (apply, settle, eight to integrate, strobe), 55 ns. The auto-zero, the preset and eight ranging counts of two cycles take about 200 ns before the first evaluation. From START = optimum + 4 an exact landing needs seven evaluations (START, the step up, four steps down to the optimum and the losing step below it) and ends at 585 ns, which is the figure of the CI run on the extracted core. When the search takes the code below the optimum, it needs an eighth evaluation and ends near 640 ns. The 600 ns limit therefore holds only for an exact landing at slow.

The settle cycle is what makes an evaluation N + 3 cycles instead of the N + 2 of the architecture. It cannot go, because the bank's finger gates need the clamp for 7.5 ns after a carry (see the failure note on the clamp opened at the middle of the apply cycle).

## Fix

The fix saves one cycle on each winning step and seven in the ranging at N = 8. cal_search now loads the code that the next trial takes if the current one wins at the start of the compare cycle, while V_A and V_B are frozen, so a winning step goes straight to its settle cycle. Only START's evaluation and the first step down after the step up lost keep an apply cycle. The ranging integrates START without a break and strobes at the start of every cycle from the second, as each count ends, so it takes at most nine cycles instead of sixteen. The clamp still covers 7.5 ns after every code change, and the detector's bench follows the same schedule.

The directed testbench counts 105 cycles (525 ns) for an exact landing at N = 8, and 115 cycles (575 ns) for a landing one code low, where it checks the 600 ns. The same whole-circuit case as above, `signoff sim signoff/frontend.toml frontend --schematic --corner slow --samples 0 -j 1` on a first version of the new logic (commit 74d223b, whose ranging strobes fired half a cycle late), left code 25 again and raised DONE 575.1 ns after CAL_EN (HRR3 28.54 dB, conversion gain 23.58 dB). A review of that version found the late ranging strobe, which chose a window one count short when START crossed VRNG in the last half cycle, and a compare cycle without the clamp at codes 0 and 63. Both were mended, and the directed testbench now checks the strobe's half cycle and the clamp at every compare.
