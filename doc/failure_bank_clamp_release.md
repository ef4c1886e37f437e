# Bank clamp released as the reading starts

Without a clamp, the carry bench at slow (`signoff sim signoff/frontend.toml carry --corner slow`) shows bit 5's midpoints still lifted over the cycle after the step from 31 to 32 (`carry_unclamped_ma5_mv`), and the bank's resistance at 3 GHz off by about 15 % from the settled bank. The clamps now hold every midpoint at VSS while CLAMP is high, so the midpoints are within 3 mV of a settled bank and the resistance within 0.9 % over the next cycle.

CLAMP is the buffered DET_RST, which falls at the same clock edge at which DET_INT rises. The clamps take a few hundred picoseconds to open after that edge, and while they conduct the bank's midpoints are grounded and the branch is no longer a series LC. Over the first reading cycle the bank's resistance therefore differs by 29 % to 73 % at slow, and by up to 112 % at fast, from that of a bank that was never clamped (`carry_release_r_error_pct`). The carry rows compare against a bank given the same clamp pulse, so they measure the carry alone. The release is the same for every code in the bank, but how much of it the detector's comparison cancels was never measured.

Fix: the clamp has a pin of its own (CLAMP), driven by cal_search and buffered by the kit's sg13g2_buf_2 like every other control, and DET_RST no longer reaches the bank. Each evaluation gains a settle cycle between the apply cycle and the integration. CLAMP rises on the edge that applies the code and falls at the middle of the settle cycle, 7.5 ns later, and the trial's capacitor is reset in the second half of the settle cycle, as before. The clamps thus open 2.5 ns before DET_INT rises, after the finger gates have settled (3.4 ns at slow). Opening them at the middle of the apply cycle instead was tried first and failed the carry row (see the failure note on the bank clamp opened at the middle of the apply cycle). The carry bench now applies the same pulse and reads the bank over the first integration cycle.

| Corner | Release, carry_release_r_error_pct | Carry, carry_r_error_pct | Midpoints against a settled bank, carry_midpoint_mv |
|---|---|---|---|
| slow | 0.48 % (72.7 % before) | 0.076 % (0.86 % before) | 0.41 mV |
| fast | 0.11 % | 0.011 % | 0.18 mV |
| tt | 0.29 % | 0.030 % | 0.27 mV |
| slow_cold | 0.69 % | 0.078 % | 0.36 mV |

Both rows come from `signoff sim signoff/frontend.toml carry --corner slow` and `--corner fast` on the schematic, and the slow figures before the fix from the same command on the previous timing. The tt and slow_cold rows come from `signoff sim signoff/frontend.toml carry --corner tt,slow_cold -j 2` on commit c3ad4a0. The release is held by the row bank_clamp_release. The evaluation then took N + 3 cycles, and a search from START = optimum + 4 at N = 8 took 117 cycles (585 ns) in the directed testbench. The calibration logic reference gives the present timing, with the next code applied in the compare cycle.

The fix did not mend the whole-circuit calibration at slow. `signoff sim signoff/frontend.toml frontend --corner slow` with the new timing measured START (29), lost at 30, won at 28 and lost at 27, as before, and left code 28 against the swept optimum 25 (cal_miss_codes 3). DONE rose 420.1 ns after CAL_EN at N = 8, and HRR3 at the code left was 26.6 dB. detlatch at slow (`signoff sim signoff/frontend.toml detlatch --corner slow`) still makes the two wrong decisions on the side two codes below the optimum. In both, V_A - V_B just before the strobe has the sign that the right answer needs (3.2 and 2.2 mV), so the latch decided against a difference of 2 to 3 mV. The same run reads the code one below the optimum lower than the optimum (213.7 against 216.8 mV), gives a linearity of -9.7 %, and its carry check still reads 21.2 % at 32 and 32.7 % at 16, although the carry bench puts the bank's midpoints within 0.4 mV of a settled bank. A copy of detlatch at slow with CLAMP held low and the timing otherwise unchanged (not kept) made the same two wrong decisions (3.7 and 1.1 mV before the strobe), read the code one below the optimum lower as well (157.5 against 159.8 mV), and read 21.0 % and 43.8 % in the carry check. The release of the clamp is therefore not the cause of these, and the failure note on calibration on the whole circuit carries the case on.

The clamp pulse does disturb the detector, though. With the bank clamped, its branch is no longer a series LC, and an .ac run of the whole circuit at code 25 at slow (a throwaway deck built from detlatch's own static deck) gives 2.2 times the differential tone at the squarer's gates (1.04 against 0.47 V per volt of input). Against the run with CLAMP held low, every reading in detlatch at slow is 54.9 to 57.0 mV higher over the five codes read (216.8 against 159.8 mV at the optimum), and the linearity moves from +4.6 % to -9.7 %. The offset is common to every code to within a few percent of itself, but its spread is of the size of the difference between neighbouring codes near the optimum. Holding the squarer's inputs shorted while CLAMP is high, as in the auto-zero, or giving the detector longer to recover before DET_INT rises, were the two candidates. The failure note on the clamp's disturbance of the detector carries the case on.
