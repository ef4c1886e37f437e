# Calibration detector and latch

The detector turns the differential 3 f_LO swing at the LNTA output into a voltage on C_INT that grows with its square, and holds the best reading so far on C_HOLD. The StrongARM latch compares the two for cal_search.

## Detector

### Preamplifier

INP and INN are coupled through 150 fF MIM capacitors onto two 20 um / 0.13 um NMOS common-source devices with 1.2 kohm rppd loads. Their gates are biased through 5 kohm from a 2 um diode, which a PMOS mirror of the buffer's tail bias feeds with about 50 uA, so each device carries about 0.58 mA at tt. The pair has no tail, because the signal is differential and the outputs are AC-coupled again. From INP to the squarer gate the swing grows about 1.7 times at 3 GHz at tt, against 0.67 times through the coupling capacitor alone in the previous cut, so the squared signal is about 6.5 times larger. Each input loads the LNTA with about 40 fF. These are small-signal figures from an .ac run of the preamplifier with the squarer as its load.

### Squarer and integrator

The preamplifier outputs are coupled through 120 fF onto the gates of two squarer devices (40 um / 0.13 um) whose drains are joined, so their summed current rises with the square of the differential swing and the fundamental cancels at the drain. A replica pair of the same size carries the same standing current with no differential signal. Its gates (GR) are biased from the IB diode and coupled through 120 fF from each preamplifier output, so they follow the common mode of the two outputs. The bank's parasitics make a 3 f_LO common mode at the LNTA output about as large as the differential residue near the optimum, and the preamplifier has no tail, so a replica held at a DC bias would leave the squarer responding to that common mode as well. Both pairs are biased near threshold, where the curvature per unit current is largest (about 76 uA a device at tt).

The squarer current passes an NMOS cascode into a cascoded PMOS mirror. The mirror returns nine tenths of it into the replica drain and one tenth into a steered output, so the replica cascode carries the other tenth plus the difference current. Note that the whole change of the squarer current reaches C_INT, whatever the split, since the replica current is fixed. The split only sets the standing current that is steered (15 uA a side). The signal cascode is ten 2 um fingers and each replica cascode is one 2 um finger, so their thresholds track and the two drains match. Both steered currents are switched, by the gates of small cascodes, between C_INT (while DET_INT is high) and a dump held at mid-supply by its own divider.

DET_RST resets C_INT to VRST = 0.4 VDD from its own divider through an 8 um / 0.35 um NMOS, which settles within the cycle at slow and cold. C_INT is the integrating node itself (cascode drains, reset switch and buffer inputs).

### Buffer, copy and preset

A complementary-input unity-gain amplifier buffers C_INT onto VINT. Its input devices are small (2 um and 4 um at 0.25 um) to keep C_INT small and to couple little of the latch's kick back into it. VINT carries a 220 fF MIM capacitor equal to C_HOLD, so the latch kicks both of its inputs alike. Because the same amplifier serves the comparison and the copy, its offset and gain error are common to both and cancel.

DET_HOLD copies VINT onto C_HOLD (220 fF) through a transmission gate (NMOS 8 um / 0.35 um, PMOS 16 um / 0.35 um), since the NMOS alone cannot pass levels above about 0.6 V at slow and cold. Each half has a half-size dummy on the C_HOLD side. A chain of three inverters orders the turn-off: the PMOS switch opens first, then the NMOS switch opens as the PMOS dummy closes, and the NMOS dummy closes last. Every dummy thus acts on an isolated C_HOLD. DET_PRESET loads C_HOLD from VRNG through a transmission gate. EN low turns off the IB diode, which removes the bias of the preamplifier, the squarer, the mirror and the buffer, and opens all dividers.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | in | LNTA outputs, about 40 fF each at 3 GHz (tt) |
| EN | in | high to operate |
| DET_RST, DET_INT, DET_HOLD, DET_PRESET | in | controls from cal_search, high active |
| VRNG | in | ranging level for C_HOLD, the bias ladder's tap at 19/30 of VDD |
| VINT | out | buffered integrator voltage |
| VHOLD | out | held voltage |
| IB | in | 20 uA sourced by the bias cell into an NMOS diode |

### Levels

The integrator is linear from VRST to about 0.77 V at 1.08 V, where the steered PMOS cascode runs out of headroom. VRNG sits at 0.633 VDD, 0.233 VDD above VRST (252 mV at 1.08 V). Ranging stops at the first count that passes VRNG, so a continuous integration of START over the chosen window ends at most about 1.25 times the window above VRST, which is 0.75 V at 1.08 V. The ladder tap was moved from 18 to 19 of 30 for this.

## Latch

The StrongARM has NMOS inputs (8 um / 0.5 um) and precharge on both output and inner nodes. QA and QB each drive one inverter with a strong pull-down, and the two inverters drive a NOR set-reset latch. QA and QB thus carry the same load whatever the stored result, so the latch has no memory of its previous decision. CMP is 1 when INP (VINT) is below INN (VHOLD) at the rising edge of STROBE and holds until the next rising edge. cal_search raises STROBE only in the second half of the strobe cycle, so VINT has settled and the kickback has decayed before the copy cycle.

The testbench also runs the latch alone, with each input sampled onto 220 fF as VINT and VHOLD are, at a common mode of 0.4 VDD + 0.1 V near the low end of the integrator's range. The input difference is stepped from -1.5 mV to +1.5 mV in 0.1 mV steps, one strobe a step, and latch_error_mv is the difference at which CMP first falls to 0, taken halfway between the two steps. latch_sweep_glitches counts readings of 1 after that point.

## Results

From the schematic, `signoff sim signoff/frontend.toml detlatch --corner CORNER`. The testbench drives the detector from a 3 GHz source through 200 ohm a side, at the swings of the whole circuit at tt with 1.5 nH (16.0 mV differential peak at the optimum, 19.4 mV at START). It presets C_HOLD, runs four ranging counts at START and takes the window that cal_search would pick (n_window). It then runs six evaluations with that window: START (held), the optimum (held), the optimum again, a code 5 % better in squared amplitude (held), the optimum again and no input. V_INT is the reading at the strobe above the reset level, and signal_opt_mv is the optimum's reading less the no-input reading. det_ma is the supply current of detector and latch together.

| Figure | Target | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| n_window | 1 to 4 | 4 | 4 | 4 | 4 |
| vhold_minus_vint_mv | under 1 | 1.94 | 5.21 | 4.02 | 1.09 |
| vint_start_mv | 350 to 700 | 173 | 22 | 81 | 279 |
| vint_opt_mv | at least 120 | 162 | 17 | 67 | 257 |
| signal_opt_mv | several tens | 23 | 11 | 27 | 46 |
| step_mv (5 % step) | over 3 | 1.16 | 0.55 | 1.38 | 2.35 |
| cmp_better | 1 | 1 | 1 | 1 | 1 |
| cmp_worse | 0 | 0 | 1 | 1 | 0 |
| det_ma | below about 2 | 2.05 | 1.67 | 1.54 | 2.46 |
| latch_error_mv | near 0 | 0.05 | 0.05 | 0.05 | 0.05 |

These figures are from the runs with the replica gates on GR. The extra 120 fF on each preamplifier output lowers the preamplifier's gain at 3 GHz, and the signal at the optimum fell by three to five times against the cut with the replica on the IB diode (79, 50, 100 and 125 mV). cmp_worse is wrong at slow and slow_cold, where the 5 % step is smaller than the copy pedestal, and both the pedestal and the preamplifier's gain are open items.

The latch alone flips between 0 and +0.1 mV of input difference at every corner (latch_error_mv is the midpoint of that step), with no reading of 1 after the flip. With the latch fixed and before the replica moved to GR, both comparisons were right at every corner. The wrong cmp_worse readings of the previous cut came mainly from the set-reset latch, whose load on QA and QB depended on the stored result, so the StrongARM favoured its previous decision by more than 2 mV (see the failure note on the set-reset latch). Note that the testbench has no mismatch, so this is the systematic error only.

The copy pedestal is unchanged and misses its 1 mV limit at every corner. It moves from -2.4 mV at fast to 5.1 mV at slow, because the charges of the two switch halves change with level and corner in opposite directions. The kick of the strobe still reaches C_INT through the buffer's feedback input, but with the latch free of its memory it no longer decides the comparison at these steps. The no-input reading stays positive at every corner, and V_INT at START stays below the plan's 350 mV everywhere, because the window between VRST and VRNG is 252 mV at 1.08 V. The supply current exceeds 2 mA at tt and fast, mostly in the preamplifier.

Three remedies for the pedestal and the kick were tried and dropped (see the failure notes). A 2 kohm resistor between the buffer and VINT kept the kick off C_INT, but VINT then rose 8 to 12 mV during the copy cycle, and the copy carried the rise onto C_HOLD. Raising both capacitors to 440 fF halved the kick, but the buffer then still crept 4 to 7 mV after the strobe. A compare sample of the buffer output on VINT, built as a copy of the copy switch and opened by an RC delay after DET_INT falls, matched the pedestal to within 1 mV at tt but failed at the other corners. The buffer does not settle from the step that the cascode steering leaves on C_INT within a delay that also suits slow, and the held copy drifts by about 1 mV an evaluation at 85 C. A buffer that settles within about 1 ns at every corner, or a cancelled steering step, is needed before matched sampling paths can remove the pedestal.

## Limits

The replica error current is far above its budget. With the PDK's mismatch coefficient (3.9 mV um for NMOS threshold), each squarer device has sigma(V_T) of 1.7 mV, and with about 1.5 mS a device the four devices give roughly 5 uA rms of error current. The preamplifier raises the signal current at the optimum to about 0.3 uA at tt (78 mV over three cycles on C_INT), so the error is still about 15 times the signal. A fixed positive offset cannot cover 3 sigma, since 15 uA fills the integrator's range within a cycle.

An auto-zero fits inside the existing phases. During the DET_RST cycle of every evaluation, a switch shorts the two squarer gates (so the squarer sees no differential input) and a PMOS current cell on C_INT is diode-connected, so that it stores the net current of squarer and replica. When DET_RST falls the cell's gate switch opens first, and the cell then cancels the error current during the integration. This needs two switches, a sampling capacitor of about 100 fF on the cell's gate, and a check that the gates' coupling capacitors recover from the short within the reset cycle. Its own charge injection is the same in every evaluation and cancels. The preamplifier's own mismatch does not matter, because its outputs are AC-coupled.

Thermal noise of the squarer devices, integrated over N = 2 cycles, is estimated from 4kT(2/3)g_m at about 10 mV rms on C_INT in the previous cut. With the signal 6.5 times larger it is now a fifth to a tenth of the signal at the optimum, still comparable with the 5 % step. This is a hand estimate, since ngspice transients carry no device noise.

The latch offset was not simulated with mismatch. From the same coefficient its input pair alone gives about 2.8 mV rms, over the 3 mV (3 sigma) budget for offset and pedestal together. The sweep in the testbench measures the systematic part only.
