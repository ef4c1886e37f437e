# Steering the full squarer current stepped the integrator

Case: with the 150 uA signal and replica currents steered between C_INT and the dump by switching the gates of 20 um and 40 um cascodes, detlatch at tt showed a 250 mV step on C_INT at the start of every integration and a net signal of about 5 mV at 15 mV input, because the cascodes' channel and overlap charge landed on C_INT.

Fix: the PMOS mirror returns nine tenths of the signal current into the replica drain, so only a tenth (15 uA) is steered, by 4 um and 2.4 um cascodes. The step fell to about 20 mV and is the same for every evaluation.
