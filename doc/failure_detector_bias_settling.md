# Squarer gate bias taken from IB

Case: the auto-zero switches first sampled the squarer and replica gates from the IB diode. While EN rose, the preamplifier's outputs fell by several hundred millivolts, the coupling capacitors carried that step onto the gates, and the gates pulled IB through the closed switches. IB sets every mirror in the detector, so the whole bias, and with it the preamplifier's output level, settled with a time constant near 20 ns. In a transient of the detector alone at slow the output level was still 2 mV from its final value 100 ns after EN, and the sampled gates then followed that drift, which is 2 uA of squarer current.

Fix: the gates are sampled from their own diode (MBS, one squarer unit fed with 20 uA, with 0.5 pF), so IB no longer sees the gates. The preamplifier's output level then came within 0.15 mV of its final value 80 ns after EN and within 0.03 mV after 100 ns in the same transient, which is why the auto-zero lasts 20 cycles from EN.
