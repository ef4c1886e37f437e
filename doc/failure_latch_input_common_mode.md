# Latch does not decide at the readings' common mode

Case: in detlatch at slow (`signoff sim signoff/frontend.toml detlatch --corner slow`), with V_A and V_B near 0.33 V before the strobes, CMP stayed high after V_A - V_B of +6.5 mV and +4.1 mV, the two decisions that need it low, and after +19.8 mV for code 26, and it was low after -7.2 mV. With the detector before the replica change, on the same logic and bank, the readings sat near 0.22 V and CMP stayed high through every strobe, even with V_A 162 mV above V_B, while the same two decisions saw +5.8 mV and +3.5 mV. The two decision errors on the side below the optimum at slow therefore come from the latch, not from the readings.

Cause: the capacitors are reset to VSS, so the readings compared near the optimum lie between about 0.2 V and 0.4 V at slow. The StrongARM has an NMOS input pair (64 um / 1 um), and its own testbench holds the inputs at VDD/2. A latch-alone transient at slow, driven from ideal sources 10 mV apart in alternating directions each cycle, toggled CMP at a common mode of 0.32 V and above, only partly at 0.30 V, and never at 0.27 V and below. In place, on floating capacitors and with smaller differences, it already failed near 0.33 V.

Fix: the range of the integrator (reset at VSS, VRNG at 13/30 of VDD, steering cascodes saturated up to about 0.6 V) leaves no room to lift the readings into the NMOS latch's range, so the StrongARM was redrawn with a PMOS input pair under a PMOS tail switch to VDD, NMOS reset devices and a NAND set-reset latch, as described in the StrongARM latch document. Its testbench now holds the inputs at 0.2 V and at 0.45 V, and the latch rows run at both. The run `signoff sim signoff/frontend.toml latch --corner CORNER --samples 0 -j 2 --at vcm=0.2,0.45` gives no glitches, a flip within 0.015 mV of zero and a decision within 2.07 ns at tt, slow, slow_cold and fast at both common modes. The offset from mismatch is in the failure note on the latch offset.

In place, `signoff sim signoff/frontend.toml detlatch --corner slow --samples 0 -j 1` with the PMOS-input latch gives decision_errors 0, with V_A - V_B of +1.90 mV and +0.89 mV on the two decisions that failed before, and readings near 0.29 V to 0.33 V. The same run reads integrator_pf 0.777 (C_A with the latch and wiring), and its detector_linearity (-8.9 %) and detector_carry (10.6 %) rows are missed. Only slow was run.
