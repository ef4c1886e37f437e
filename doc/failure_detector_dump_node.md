# Dump node loaded the cascode bias

Case: the dump node was tied to the 0.5 VDD ladder tap through 500 ohm. In the detlatch run at tt the dump took the whole replica current while the signal mirror was still off, pulled the tap down, and the tap was also the NMOS cascode gate, so the bias latched at zero current.

A second attempt dumped into the buffer output (VINT). The bias then started, but each steering edge pushed up to 0.25 V into VINT right at the strobe, and the kick reached the integrator through the buffer's input gate capacitance.

Fix: the dump is its own 4 kohm / 4 kohm divider with 220 fF, and the steered currents were cut to a tenth (see the note on steering charge).
