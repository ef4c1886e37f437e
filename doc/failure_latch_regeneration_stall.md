# PMOS-input latch regeneration stalled at slow

Case: the first PMOS-input StrongARM had regenerative pairs of 16 um / 0.5 um (PMOS) and 8 um / 0.5 um (NMOS), later 8 um / 0.5 um for both. In `signoff sim signoff/frontend.toml latch --corner slow --samples 0 -j 2 --at vcm=0.2,0.45`, CMP did not toggle with 0.2 mV either side of the offset (latch_decide_ns 5) at either common mode, and the sweeps showed 0.1 mV to 1.1 mV of hysteresis.

Cause: XA and XB reach VDD within about 0.5 ns of the strobe, and QA and QB then sit near 0.41 V for about 1 ns. At that level the NMOS pair is barely on and the long PMOS pair drives a large gate load, so the cross-coupled pair regenerates slowly. A decision that is not done by the end of the strobe never trips the output inverters, and the set-reset latch keeps the last result.

Fix: both regenerative pairs at 16 um / 0.25 um. The decision at slow then takes 1.53 ns at 0.2 V and 1.82 ns at 0.45 V, and 2.07 ns at slow_cold and 0.45 V. Larger pairs (32 um / 0.35 um, with a 128 um / 1 um input pair) did not decide within the half cycle at 0.2 V, and the run at 0.45 V stopped with an ngspice error. A tail switch of 4 um or 8 um lowered the offset but did not decide within the half cycle at 0.45 V (at slow with 4 um and at slow_cold with 8 um), so the tail stays at 16 um.
