# Compare sample on VINT did not hold across corners

Case: to keep the latch's kick off C_INT and to give the comparison and the copy matched paths, the buffer was moved to an internal node, and VINT became a sample of it through a copy of the copy switch (transmission gate, dummies, three-inverter chain and capacitor). The sample tracked from DET_RST or DET_INT and opened a fixed RC delay after DET_INT fell, and the reset switch waited for the copy switch to open. The latch tail was also fired from STROBE delayed by a second RC, so that the sample opened before the latch fired. At tt with 110 fF samples and doubled buffer input devices, V_HOLD - V_INT came to 0.95 mV and both comparisons were right. The other corners failed in detlatch.

- When DET_INT falls, the cascode steering steps C_INT by about 30 mV, and the buffer settles into 110 fF with a time constant near 0.5 to 1 ns. Any delay short enough to open the sample before the latch at slow (3.4 ns there for 2.3 ns at tt, since rppd, MIM and the gates all slow down) left 2 to 3 mV of settling error at tt and fast. At fast V_HOLD - V_INT reached 10 mV.
- At slow, V_HOLD rose about 1.2 mV over one evaluation at 85 C, most likely through junction leakage of its switches. The compare sample is held for only a few nanoseconds, so the leakage does not cancel.
- At slow_cold the first ranging count already read 0, so the window was 1, and the readings taken at the firing lay 150 to 200 mV below the reset level. The firing came 1.9 ns after STROBE there, which leaves about 0.6 ns before CMP is sampled. That is likely too short for the latch to regenerate near a 0.5 V input common mode at -40 C, but the case was not traced further.

Fix: none kept. The detector was returned to the buffered VINT, and only the latch fix (see the note on the set-reset latch) stays. A sample switch needs a buffer that settles from the steering step within about 1 ns at every corner, or a steering step that is cancelled at C_INT, before it can pay off.
