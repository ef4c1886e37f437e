# Latch offset above its budget with the expected input pair

Case: the design review's fix for the latch offset, an input pair of 32 um / 1 um, was expected to give about 1 mV (sigma). In benches/latch.sp with the kit's mismatch models at slow (seeds 1 to 6, run with ngspice outside signoff), the spread of latch_offset_mv stayed well above that.

| Input pair | Regenerative pairs | Offset, seeds 1 to 6 (mV) | Decision at slow_cold (ns) |
|---|---|---|---|
| 32 um / 1 um | 4 um / 0.2 um | 2.82, 0.55, -1.62, 1.91 (seeds 1 to 4) | 1.15 |
| 32 um / 1 um | 8 um / 0.5 um | 2.26, 0.19, -0.76, 1.76, -0.43, -1.82 | 1.75 |
| 64 um / 1 um | 8 um / 0.5 um | 1.84, 0.29, -0.54, 1.36, -0.84, -1.33 | 1.70 |
| 64 um / 1 um | 16 um / 0.5 um | 1.57, 0.14, -0.26, 1.21, -0.36, -1.46 | 1.92 |

Two causes were found. First, the regenerative pairs count more than expected at slow, because at a common mode of VDD/2 and 85 C the input pair runs near strong inversion and gains little before the regenerative devices turn on. Second, the input pair's own offset reaches CMP about 1.3 times its threshold mismatch (seed 3 drew 1.98 mV of threshold difference and 0.38 % of length difference on the 32 um / 1 um pair and read 2.78 mV with every other device matched). The kit's length mismatch is 2 nm whatever the area, so it adds to the threshold term. The output inverters were ruled out: a weaker PMOS in them left the offsets of seeds 1, 2, 4 and 6 within 0.07 mV and made the latch too slow at slow.

Fix, in part: 64 um / 1 um input devices and 16 um / 0.5 um regenerative pairs. `signoff sim signoff/frontend.toml latch --corner slow --samples 20` gives 1.37 mV (sigma), still over the 1 mV budget, so the row stays open. A larger input pair would load each 0.75 pF integrating capacitor with more than its own capacitance and raise the kick further. A preamplifier or an offset trim of the latch would meet the budget at this size.
