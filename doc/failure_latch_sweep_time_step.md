# Latch sweep flipped by the time step

Case: with the PMOS-input latch, `signoff sim signoff/frontend.toml latch --corner tt --samples 0 -j 2 --at vcm=0.2,0.45` reported 6 glitches at each common mode and 0.31 mV of hysteresis at 0.2 V, and fast reported 10 glitches at 0.2 V. The same fine sweep run outside signoff with a 10 ps step flipped cleanly at -0.013 mV.

Cause: the sweeps ran `tran 100p` with no step limit. Near the offset the regeneration starts from a few microvolts, and the integration error at a 100 ps step decided some readings.

Fix: the sweeps limit the step to 20 ps (`tran 100p $&tend 0 20p`), which keeps the 100 ps grid that the readings are taken on. tt then gives no glitches and 0.003 mV of hysteresis at both common modes, as do slow, slow_cold and fast.
