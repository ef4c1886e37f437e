# StrongARM latch

The latch compares the detector's two integrating capacitors, C_A on INP and C_B on INN, directly and with no buffer. CMP is 1 when INP is below INN at the rising edge of STROBE and holds until the next rising edge. STROBE is high only in the second half of a 5 ns cycle, so the latch must decide within 2.5 ns. The detector resets both capacitors to VSS, so the readings compared lie between VSS and about 0.5 V. The latch decides within the half cycle with inputs from 0 V to 0.45 V. At slow_cold it is too slow at 0.5 V and does not decide at 0.55 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| INP | in | V_A, from C_A |
| INN | in | V_B, from C_B |
| STROBE | in | decision on the rising edge, reset while low |
| CMP | out | 1 when INP < INN at the last rising edge of STROBE |

## Circuit

The StrongARM has PMOS inputs under a PMOS tail switch to VDD, so the input pair is on with its gates at VSS. An inverter built from the devices of the kit's sg13g2_inv_4 makes the inverted strobe inside the cell, which turns the tail on while STROBE is high and the NMOS reset devices on while it is low. The reset pulls the output nodes (QA, QB) and the inner nodes (XA, XB) to VSS. When the tail turns on, XA and XB rise through the input pair, QA and QB follow through the PMOS regenerative pair, and the NMOS regenerative pair pulls the losing side back to VSS. A lower INP charges XA and QA faster, so QA ends high when INP < INN.

QA and QB each drive one inverter with a strong pull-up, which trips only once its node rises well above mid-supply, so the losing side's partial rise is ignored. The two inverters set a NAND set-reset latch, so QA and QB carry the same load whatever the stored result. Every device whose mismatch matters is a separate instance.

| Device | Size | Reason |
|---|---|---|
| input pair M1, M2 | 128 um / 0.5 um, 32 fingers | the gate area of the earlier NMOS pair, made wide for a low overdrive with the gates near VSS |
| PMOS regenerative pair M3, M4 | 16 um / 0.25 um, 8 fingers | speed; with 0.5 um lengths the regeneration stalled at slow |
| NMOS regenerative pair M5, M6 | 16 um / 0.25 um, 8 fingers | speed, and a trip point near 0.45 V at slow |
| tail M0 | 16 um / 0.13 um | decides within the half cycle at 0.45 V and slow_cold |
| strobe inverter M30, M31 | 4.48 um / 2.96 um, 0.13 um | the devices of the kit's sg13g2_inv_4 |
| reset M7 to M10 | 1 um / 0.13 um | reset of every node within the first half cycle |
| output inverters M23 to M26 | PMOS 2 um, NMOS 0.3 um | trip point well above mid-supply |

## Testbench

benches/latch.sp drives the latch alone. Each input is sampled through an NMOS switch onto a 0.5 pF cap_cmim, the size of the detector's capacitors, at the common mode `vcm`, and is left floating while STROBE is high. The switches' gates swing to vcm + VDD, so they settle at every common mode. The difference is read on the capacitors just before each strobe, so the switches' charge injection is not counted as latch offset. A coarse sweep in 0.5 mV steps over +/-4 mV finds the flip, and a fine sweep in 0.05 mV steps over +/-0.6 mV around it, up and then down, gives the offset and the hysteresis. A last run strobes offset +/-0.2 mV in alternate cycles for the decision time and then leaves both capacitors floating for four more strobes. The gates' charge injection shifts the held difference from the source's by latch_gate_shift_mv, which the decision run takes off its source difference.

The latch rows in signoff/frontend.toml run the deck at vcm = 0.2 V and 0.45 V (`at = {vcm = [0.2, 0.45]}`). The sweeps limit the time step to 20 ps. With the 100 ps step alone, readings near the offset flipped against the sweep at tt and fast (see the failure note on the latch sweep's time step).

| Figure | Meaning |
|---|---|
| latch_offset_mv | input difference (INP - INN) at which CMP flips, mean of the two sweep directions, to within a step |
| latch_hysteresis_mv | difference of the flips going up and going down, to within a step |
| latch_gate_shift_mv | mean held difference less the source difference over the fine sweep |
| latch_glitches | readings against the sweep's direction after CMP has flipped |
| latch_kick_mv | largest change of either input while STROBE is high |
| latch_kick_diff_mv | largest difference between the two inputs' changes while STROBE is high |
| latch_hold_drift_mv, latch_hold_drift_cm_mv | change of the difference and of the common mode per strobe on floating capacitors |
| latch_decide_ns | from STROBE to CMP at mid-supply with 0.2 mV either side of the offset |
| latch_ma | mean supply current over the sweeps |

## Results

From the schematic, `signoff sim signoff/frontend.toml latch --corner CORNER --samples 0 -j 2 --at vcm=0.2,0.45`, without mismatch. Each cell gives the figure at vcm = 0.2 V / 0.45 V.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| latch_offset_mv | -0.013 / -0.013 | -0.013 / -0.013 | -0.013 / -0.013 | -0.013 / -0.013 |
| latch_hysteresis_mv | 0.003 / 0.003 | 0.002 / 0.004 | 0.004 / 0.004 | 0.003 / 0.003 |
| latch_glitches | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| latch_kick_mv | 352 / 238 | 268 / 164 | 250 / 142 | 449 / 325 |
| latch_kick_diff_mv | 0.26 / 0.23 | 0.21 / 2.4 | 0.23 / 13.3 | 0.28 / 0.27 |
| latch_hold_drift_mv | 0.007 / 0.005 | 0.007 / 0.001 | 0.001 / 0.002 | 0.000 / 0.019 |
| latch_hold_drift_cm_mv | 0.017 / 0.016 | 0.019 / 0.008 | 0.021 / 0.008 | 0.010 / 0.074 |
| latch_decide_ns | 0.98 / 1.08 | 1.53 / 1.82 | 1.56 / 2.07 | 0.64 / 0.68 |
| latch_ma | 0.169 / 0.132 | 0.142 / 0.105 | 0.126 / 0.088 | 0.196 / 0.160 |

Without mismatch the latch flips within a quarter of a 0.05 mV step of zero at every corner and both common modes, which is the testbench's resolution, and its hysteresis is below one step. The slowest decision is at slow_cold and 0.45 V.

Over 20 mismatch samples at slow (`signoff sim signoff/frontend.toml latch --corner slow --samples 20 -j 2`, which runs both common modes), the offset is 1.71 mV (sigma) at 0.2 V and 0.97 mV at 0.45 V, against the 1 mV budget of the detector, so the row latch_offset is missed at 0.2 V. The causes and the sizes tried are in the failure note on the latch offset.

| Common mode | Offsets of samples 1 to 20 (mV) |
|---|---|
| 0.2 V | -1.84, -0.62, -1.33, 2.36, 3.82, -0.74, -1.17, 0.45, -2.22, 2.81, 2.22, -0.74, 3.02, 1.17, 0.90, 1.49, 1.17, 0.11, 1.03, 1.61 |
| 0.45 V | -0.60, -0.51, -0.53, 1.07, 2.16, -0.51, -0.81, 0.08, -1.28, 0.90, 1.52, -0.48, 1.88, 0.10, 0.16, 0.90, 0.14, -0.96, 0.75, 0.59 |

No sample showed a glitch, and the hysteresis stayed below 0.05 mV. The decision time over the samples stayed between 1.43 ns and 2.05 ns, except in samples 9 and 18 at 0.2 V and sample 18 at 0.45 V, where the decision run missed the latch's offset. The decision run now corrects for the sampling gates' shift (see the failure note on the latch decision run under mismatch), and run again outside signoff from the same three samples' decks it gives 1.53 ns, 1.56 ns and 1.84 ns with unchanged offsets. The 20 samples were not run again with the corrected testbench.

The strobe kicks both capacitors upward, by 142 mV to 449 mV, because the tail lifts the source and channel of the wide input pair. The kick is largest at the low common mode and at fast. It is common mode and it returns when the latch is reset, so each strobe leaves the held reading within 0.08 mV of where it was, in common mode and in difference. The difference between the two kicks stays below 0.3 mV at tt and fast and reaches 2.4 mV at slow and 13 mV at slow_cold at 0.45 V, by the end of the strobe, after the decision has been made. Note that the detector sees these swings on its integrating nodes during the compare cycle, while DET_INT is low, and that they are larger than those of the earlier NMOS latch (at most 202 mV).
