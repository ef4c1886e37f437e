# Latch kick read as a decision

Case: VINT was loaded only by its wiring and the latch's input gate, while VHOLD sat on 220 fF. The strobe kicked VINT far harder than VHOLD, and the kick reached the floating integrator through the buffer's input devices. In detlatch at tt the latch reported VINT below VHOLD while VINT was 3.7 mV above it, and with a larger PMOS dummy it did so at 10 mV. Every ranging count and every evaluation then read 1.

Fix: a MIM capacitor on VINT equal to C_HOLD, so both inputs take the same kick. The latch then read the large differences correctly. A 2 kohm resistor between the buffer and VINT was tried as well, to keep the kick off the integrator. It made things worse: VINT then rose 8 to 12 mV during the copy cycle after the latch released, and the copy carried the rise onto C_HOLD, so the resistor was removed. Raising both capacitors to about 440 fF halved the kick, but the buffer then crept 4 to 7 mV after the strobe and the copy took the crept value, so both were set back to 220 fF. The latch still favoured 1 by more than 5 mV at tt after this fix. Most of that was the latch's own memory, not the kick, and the fix for it is in doc/failure_latch_hysteresis.md.
