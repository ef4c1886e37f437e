# Bank clamp released as the reading starts

Without a clamp, the carry bench at slow (`signoff sim signoff/frontend.toml carry --corner slow`) shows bit 5's midpoints still lifted over the cycle after the step from 31 to 32 (`carry_unclamped_ma5_mv`), and the bank's resistance at 3 GHz off by about 15 % from the settled bank. The clamps now hold every midpoint at VSS while CLAMP is high, so the midpoints are within 3 mV of a settled bank and the resistance within 0.9 % over the next cycle.

CLAMP is the buffered DET_RST, which falls at the same clock edge at which DET_INT rises. The clamps take a few hundred picoseconds to open after that edge, and while they conduct the bank's midpoints are grounded and the branch is no longer a series LC. Over the first reading cycle the bank's resistance therefore differs by 29 % to 73 % at slow, and by up to 112 % at fast, from that of a bank that was never clamped (`carry_release_r_error_pct`). The carry rows compare against a bank given the same clamp pulse, so they measure the carry alone. The release is the same for every code in the bank, but it is not known yet how much of it the detector's comparison cancels. Either the clamp must open before the cycle ends (a pulse timed inside the bank from a replica of a finger gate) or DET_INT must rise a fraction of a cycle after DET_RST falls. The failure is open and stands in the open-items list.
