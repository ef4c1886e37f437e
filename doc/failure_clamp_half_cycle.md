# Bank clamp opened at the middle of the apply cycle

Case: a copy of the carry bench at slow, with CLAMP high for the first half of the apply cycle only (2.5 ns after the code step) and the bank read over the next cycle, on the 31 to 32 and 32 to 31 steps. The release of the clamp itself cost only 0.44 to 0.46 % of the bank's resistance against an unclamped bank, but the carried bank's midpoints read 15.6 and 17.9 mV above a settled bank and its resistance at 3 GHz 3.19 and 3.15 % off, against the 1 % of the carry row.

Cause: the finger gates take 3.4 ns at slow to come within 5 % of their final level after a carry (carry_up_settle_ns and carry_down_settle_ns). When the clamps open at 2.5 ns, the gates are still moving, and the charge they inject after that point stays on the midpoints, which drain through the bias resistors in about 0.2 us.

Fix: each evaluation has a settle cycle after the apply cycle. CLAMP is high from the edge that applies the code to the middle of the settle cycle (7.5 ns), the trial's capacitor is reset in the second half of the settle cycle, and DET_INT rises at its end. The carry bench with this timing (`signoff sim signoff/frontend.toml carry --corner slow`) reads 0.076 % for the carry and 0.48 % for the release. The failure note on the bank clamp released as the reading starts gives the runs at both corners.
