# First evaluation after an idle period read high

Case: in detlatch at tt with no signal, the first evaluation after a long reset ended 5 to 8 mV above the next evaluations of the same input. C_INT was reset to a tap of the bias ladder, so every reset kicked the cascode bias, which had not settled again when the evaluation started after a short gap. This is the error that measuring one code twice is meant to catch.

Fix: the reset level has its own 6 kohm / 4 kohm divider with 220 fF, the cascode bias taps are decoupled with 220 fF, and the bench now runs the ranging counts before the first evaluation as cal_search does. The same code then read 0.34 mV apart at tt in the final schematic.
