# Latch decision run missed the offset under mismatch

Case: in `signoff sim signoff/frontend.toml latch --corner slow --samples 20 -j 2` with the PMOS-input latch, CMP did not toggle in any cycle of the decision run in samples 9 and 18 at vcm = 0.2 V and in sample 18 at 0.45 V, so latch_decide_ns read 5 ns there. The sweeps of the same samples flipped cleanly, with no glitch and less than 0.05 mV of hysteresis.

Cause: the sweeps find the offset as a difference held on the capacitors, but the decision run sets its source difference to that offset. The sampling gates are drawn with mismatch as well, and their charge injection shifted the held difference by -0.23 mV to -0.25 mV from the source's in these samples, more than the 0.2 mV either side that the run applies.

Fix: the fine sweep averages the held difference less the source difference (printed as latch_gate_shift_mv), and the decision run subtracts it from its source offset. The three samples' decks, run again with ngspice outside signoff with the corrected testbench, decide in 1.53 ns, 1.56 ns and 1.84 ns with unchanged offsets. Without mismatch the shift is below 0.001 mV (`signoff sim signoff/frontend.toml latch --corner slow --samples 0 -j 1`), and the nominal figures did not change. The 20 samples were not run again.
