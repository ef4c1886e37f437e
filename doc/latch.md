# StrongARM latch

The latch compares the detector's two integrating capacitors, C_A on INP and C_B on INN, directly and with no buffer. CMP is 1 when INP is below INN at the rising edge of STROBE and holds until the next rising edge. STROBE is high only in the second half of a 5 ns cycle, so the latch must decide within 2.5 ns.

## Circuit

The StrongARM has NMOS inputs, an NMOS tail switch and PMOS precharge on both its output nodes (QA, QB) and its inner nodes (XA, XB). QA and QB each drive one inverter with a strong pull-down, and the two inverters set a NOR set-reset latch, so QA and QB carry the same load whatever the stored result. Every device whose mismatch matters is a separate instance.

| Device | Size | Reason |
|---|---|---|
| input pair M1, M2 | 64 um / 1 um, 16 fingers | offset, the area the design review's 1 mV budget asks for once the pair's dynamic gain is counted |
| NMOS regenerative pair M3, M4 | 16 um / 0.5 um, 8 fingers | offset, divided only by the small gain of the input pair at slow |
| PMOS regenerative pair M5, M6 | 16 um / 0.5 um, 8 fingers | offset, matched with the NMOS pair |
| tail M0 | 8 um / 0.13 um | drives the wider input pair |
| precharge M7 to M10 | 2 um / 0.13 um | reset of the larger nodes within the first half cycle |

## Testbench

benches/latch.sp drives the latch alone. Each input is sampled through an NMOS switch onto a 0.75 pF cap_cmim, the size of the detector's capacitors, at a common mode of VDD/2, and is left floating while STROBE is high. The difference is read on the capacitors just before each strobe, so the switches' charge injection is not counted as latch offset. A coarse sweep in 0.5 mV steps over +/-4 mV finds the flip, and a fine sweep in 0.05 mV steps over +/-0.6 mV around it, up and then down, gives the offset and the hysteresis. A last run strobes offset +/-0.2 mV in alternate cycles for the decision time and then leaves both capacitors floating for four more strobes.

| Figure | Meaning |
|---|---|
| latch_offset_mv | input difference (INP - INN) at which CMP flips, mean of the two sweep directions, to within a step |
| latch_hysteresis_mv | difference of the flips going up and going down, to within a step |
| latch_glitches | readings against the sweep's direction after CMP has flipped |
| latch_kick_mv | largest change of either input while STROBE is high |
| latch_kick_diff_mv | largest difference between the two inputs' changes while STROBE is high |
| latch_hold_drift_mv, latch_hold_drift_cm_mv | change of the difference and of the common mode per strobe on floating capacitors |
| latch_decide_ns | from STROBE to CMP at mid-supply with 0.2 mV either side of the offset |
| latch_ma | mean supply current over the sweeps |

## Results

From the schematic, `signoff sim signoff/frontend.toml latch --corner CORNER` (without mismatch), and `signoff sim signoff/frontend.toml latch --corner slow --samples 20` for the offset from mismatch.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| latch_offset_mv | -0.013 | -0.013 | -0.013 | -0.013 |
| latch_hysteresis_mv | 0.004 | 0.004 | 0.004 | 0.003 |
| latch_glitches | 0 | 0 | 0 | 0 |
| latch_kick_mv | 160 | 121 | 97 | 202 |
| latch_kick_diff_mv | 0.31 | 18.8 | 9.5 | 0.25 |
| latch_hold_drift_mv | 0.010 | 0.002 | 0.001 | 0.019 |
| latch_hold_drift_cm_mv | 0.034 | 0.013 | 0.022 | 0.037 |
| latch_decide_ns | 1.18 | 1.92 | 1.90 | 0.78 |
| latch_ma | 0.149 | 0.122 | 0.098 | 0.175 |

Without mismatch the latch flips within a quarter of a 0.05 mV step of zero at every corner, which is the testbench's resolution, and its hysteresis is below one step.

Over 20 mismatch samples at slow the offset is 1.37 mV (sigma), against the 1 mV budget of the detector. The samples read -0.56, 0.64, 0.93, -0.20, -0.64, 1.94, 0.99, -1.97, -1.04, 2.47, -0.87, 1.42, -0.83, 2.19, 0.46, -1.27, 2.45, 1.87, -0.72 and -0.47 mV. The decision time over the samples stays between 1.83 and 2.13 ns. The causes and the sizes tried are in the failure note on the latch offset.

Each 0.75 pF capacitor is kicked by about 120 mV at slow while STROBE is high (202 mV at fast). The kick returns when the latch is reset, so each strobe leaves the held reading within 0.02 mV of where it was, in difference and in common mode. The difference between the two kicks stays below 0.4 mV at tt and fast but reaches 19 mV at slow by the end of the strobe, after the decision has been made, and it is gone after the reset as well. Note that the detector sees these swings on its integrating nodes during the compare cycle, while DET_INT is low.
