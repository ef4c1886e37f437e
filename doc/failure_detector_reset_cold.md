# Reset switch too weak at slow and cold

Case: in detlatch at slow_cold with the preamplifier, the reset level read 468 to 485 mV depending on the previous reading, because the 2 um / 0.13 um NMOS reset switch sits near its threshold at 0.43 V with VDD at 1.08 V and did not clear C_INT within one cycle. The latch compares absolute levels, so the residue went straight into the comparison.

Fix: the reset switch is 8 um / 0.35 um, whose threshold is lower than the short device's. The reset level then read within 0.3 mV for every evaluation at slow_cold. Its charge injection lands at the same level on every reset, so it cancels.
