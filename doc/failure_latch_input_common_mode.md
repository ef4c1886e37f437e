# Latch does not decide at the readings' common mode

Case: in detlatch at slow (`signoff sim signoff/frontend.toml detlatch --corner slow`), CMP stayed high through every strobe of the calibration transient except the last, although V_A - V_B before the strobe was +14.5 mV for code 26 and +5.6 mV and +3.7 mV for the two decisions that need CMP low. It fell only when the twice-window reading put V_A 189 mV above V_B. The record of the earlier detector shows the same, so the two decision errors on the side below the optimum cannot come from the readings alone.

Cause: the capacitors are reset to VSS and the readings compared near the optimum lie between about 0.16 V and 0.28 V at slow. The StrongARM has an NMOS input pair (64 um / 1 um), and its own testbench holds the inputs at VDD/2. A latch-alone transient at slow, with the inputs 10 mV apart in alternating directions each cycle, toggled CMP at a common mode of 0.32 V and above, toggled only partly at 0.30 V, and never toggled at 0.27 V and below.

Not mended. The integrator's range (reset at VSS, VRNG at 13/30 of VDD, steering cascodes saturated up to about 0.6 V) leaves no room to lift the readings into the latch's range, so the latch needs inputs that work near VSS (a PMOS input pair) or a testbench at the detector's levels.
