# Latch offset above its budget with the expected input pair

Case: the design review's fix for the latch offset, an input pair of 32 um / 1 um, was expected to give about 1 mV (sigma). In benches/latch.sp with the kit's mismatch models at slow (seeds 1 to 6, run with ngspice outside signoff), the spread of latch_offset_mv stayed well above that.

| Input pair | Regenerative pairs | Offset, seeds 1 to 6 (mV) | Decision at slow_cold (ns) |
|---|---|---|---|
| 32 um / 1 um | 4 um / 0.2 um | 2.82, 0.55, -1.62, 1.91 (seeds 1 to 4) | 1.15 |
| 32 um / 1 um | 8 um / 0.5 um | 2.26, 0.19, -0.76, 1.76, -0.43, -1.82 | 1.75 |
| 64 um / 1 um | 8 um / 0.5 um | 1.84, 0.29, -0.54, 1.36, -0.84, -1.33 | 1.70 |
| 64 um / 1 um | 16 um / 0.5 um | 1.57, 0.14, -0.26, 1.21, -0.36, -1.46 | 1.92 |

Two causes were found. First, the regenerative pairs count more than expected at slow, because at a common mode of VDD/2 and 85 C the input pair runs near strong inversion and gains little before the regenerative devices turn on. Second, the input pair's own offset reaches CMP about 1.3 times its threshold mismatch (seed 3 drew 1.98 mV of threshold difference and 0.38 % of length difference on the 32 um / 1 um pair and read 2.78 mV with every other device matched). The kit's length mismatch is 2 nm whatever the area, so it adds to the threshold term. The output inverters were ruled out: a weaker PMOS in them left the offsets of seeds 1, 2, 4 and 6 within 0.07 mV and made the latch too slow at slow.

Fix for the NMOS latch, in part: 64 um / 1 um input devices and 16 um / 0.5 um regenerative pairs. `signoff sim signoff/frontend.toml latch --corner slow --samples 20` gives 1.37 mV (sigma), still over the 1 mV budget, so the row stays open. A larger input pair would load each 0.75 pF integrating capacitor with more than its own capacitance and raise the kick further. A preamplifier or an offset trim of the latch would meet the budget at this size.

With the PMOS input pair that the readings' common mode called for (see the failure note on the latch's input common mode), the offset was measured again at slow at both common modes. The first eight samples at vcm = 0.2 V were run for each trial with `signoff sim signoff/frontend.toml latch --corner slow --samples 8 -j 2 --at vcm=0.2`.

| Input pair | Regenerative pairs | Tail | Offset at 0.2 V, 8 samples (mV, sigma) | Decision at 0.45 V |
|---|---|---|---|---|
| 128 um / 0.5 um | 16 um / 0.25 um | 16 um | 2.03 | 1.82 ns at slow, 2.07 ns at slow_cold |
| 128 um / 0.5 um | 16 um / 0.25 um | 8 um | 1.56 | none at slow_cold |
| 128 um / 0.5 um | 16 um / 0.25 um | 4 um | 1.23 | none at slow |

The input pair sees its gates near VSS, so it runs at a high overdrive and gives little gain before the regenerative pairs take over. With 10 mV in series with the gate of one NMOS regenerative device the offset moved by 3.4 mV, and with 10 mV at one PMOS regenerative device it moved by more than 4 mV, while 1 mV at one input gate moved it by 1.0 mV. The short regenerative pairs that the decision time needs (see the failure note on the PMOS-input latch's regeneration stall) also carry the kit's 2 nm length mismatch as 0.8 % of their length. A weaker tail lowers the input pair's overdrive and the offset, but the latch then does not decide within the half cycle at 0.45 V.

The latch keeps the 16 um tail. Over 20 samples at slow (`signoff sim signoff/frontend.toml latch --corner slow --samples 20 -j 2`) it reads 1.71 mV (sigma) at 0.2 V and 0.97 mV at 0.45 V, so the row stays open at the low common mode. A preamplifier, an offset trim, or a tail current that follows the input common mode would meet the budget.
