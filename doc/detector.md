# Calibration detector and latch

The detector turns the differential 3 f_LO swing at the LNTA output into a voltage on C_INT that grows with its square, and holds the best reading so far on C_HOLD. The StrongARM latch compares the two for cal_search.

## Detector

INP and INN are coupled through 120 fF MIM capacitors onto the gates of two squarer devices (40 um / 0.13 um) whose drains are joined, so their summed current rises with the square of the differential swing and the fundamental cancels at the drain. A replica pair of the same size, with its gates on the bias node, carries the same standing current with no signal. Both pairs are biased from the 20 uA IB diode near threshold, where the curvature per unit current is largest (about 75 uA a device at tt).

The squarer current passes an NMOS cascode into a cascoded PMOS mirror. The mirror returns nine tenths of it into the replica drain and one tenth into a steered output, so the replica cascode carries the other tenth plus the difference current. Only these two 15 uA currents are steered, by switching the gates of small cascodes, between C_INT (while DET_INT is high) and a dump held at mid-supply by its own divider. The NMOS cascode bias comes from a narrow diode, so the squarer drains stay near 0.2 V at every corner.

DET_RST resets C_INT to VRST = 0.4 VDD from its own divider, so a reset does not disturb the cascode bias. C_INT is the integrating node itself (cascode drains, reset switch and buffer inputs, about 70 fF).

A complementary-input unity-gain amplifier buffers C_INT onto VINT. VINT drives the latch and, through the copy switch, C_HOLD (220 fF). Because the same amplifier serves the comparison and the copy, its offset and gain error are common to both and cancel. The copy switch is an 8 um / 0.35 um NMOS, long for a low threshold at slow and cold, with a dummy sized for no pedestal at tt. DET_PRESET loads C_HOLD from VRNG through a transmission gate. EN low turns off the IB diode, the mirror and all dividers.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | in | LNTA outputs, about 36 fF each at 3 GHz (tt) |
| EN | in | high to operate |
| DET_RST, DET_INT, DET_HOLD, DET_PRESET | in | controls from cal_search, high active |
| VRNG | in | ranging level for C_HOLD |
| VINT | out | buffered integrator voltage |
| VHOLD | out | held voltage |
| IB | in | 20 uA sourced by the bias cell into an NMOS diode |

The integrator is linear from VRST to about VDD - 0.25 V, which is 0.4 V at 1.08 V. VRNG must therefore sit about 0.3 V above VRST (0.4 VDD + 0.3 V), not 450 mV above it. The detector draws 0.72 to 1.03 mA with EN high, latch included.

## Latch

The StrongARM has NMOS inputs (8 um / 0.5 um), precharge on both output and inner nodes, and a NAND set-reset latch. CMP is 1 when INP (VINT) is below INN (VHOLD) at the rising edge of STROBE and holds until the next rising edge. cal_search raises STROBE only in the second half of the strobe cycle, so VINT has settled and the kickback has decayed before the copy cycle.

## Results

From the schematic, `signoff sim signoff/frontend.toml detlatch --corner CORNER`. The bench drives the detector from a 3 GHz source through 200 ohm a side and runs preset, three ranging counts and evaluations with N = 2. V_INT is the reading at the strobe above the reset level. The first code is measured twice (vhold_minus_vint_mv), then a code 5 % better in squared amplitude (cmp_better, expected 1), then the first code again (cmp_worse, expected 0).

| Figure | Target | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| vhold_minus_vint_mv | under 1 | 0.34 | 5.35 | 9.31 | -1.44 |
| vint_opt_mv, 15 mV | at least 120 | 126 | 18.5 | 55.6 | 191 |
| vint_start_mv, 40 mV | 350 to 700 | 205 | 76 | 158 | 293 |
| cmp_better | 1 | 1 | 1 | 1 | 1 |
| cmp_worse | 0 | 1 | 1 | 1 | 1 |

Most of V_INT is the systematic imbalance between the signal and replica paths, not signal. From the difference between the 40 mV and 15 mV readings, the signal alone gives 13 mV at tt, 9 mV at slow, 17 mV at slow_cold and 17 mV at fast at the optimum level, so a 5 % step is about 0.5 to 0.9 mV. That is below the copy pedestal at the slow corners and below the latch's decision error in every corner, which is why cmp_worse is wrong.

## Limits

The replica error current is far above its budget. With the PDK's mismatch coefficient (3.9 mV um for NMOS threshold), each squarer device has sigma(V_T) of 1.7 mV, and with about 1.5 mS a device the four devices give roughly 5 uA rms of error current against a signal current near 0.1 uA at the optimum. Five fixed-seed mismatch samples at tt (`signoff sim signoff/frontend.toml detlatch --corner tt --samples 5`) confirm it.

| Sample | vhold_minus_vint_mv | vint_opt_mv | vint_start_mv | cmp_better | cmp_worse |
|---|---|---|---|---|---|
| 1 | -150.9 | 494.8 | 513.5 | 0 | 0 |
| 2 | -0.9 | -95.3 | -28.7 | 1 | 1 |
| 3 | -1.4 | -186.9 | -148.8 | 0 | 0 |
| 4 | -8.2 | 324.4 | 400.7 | 1 | 1 |
| 5 | -1.2 | -118.7 | -57.0 | 1 | 1 |

In three samples C_INT falls below the reset level, and in one it runs into the top of its range. No size that keeps the LNTA load under 50 fF fixes this, so the squarer needs an offset cancellation, for example a null of the total current at START before the search, after which each code is measured relative to START.

Thermal noise of the same devices, integrated over N = 2 cycles, is estimated from 4kT(2/3)g_m at about 10 mV rms on C_INT, comparable with the whole signal at the optimum. This is a hand estimate, since ngspice transients carry no device noise.

The latch offset was not simulated with mismatch. From the same coefficient its input pair alone gives about 2.8 mV rms, over the 3 mV (3 sigma) budget for offset and pedestal together.
