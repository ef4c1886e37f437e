# LNTA replica bias at the wrong drain voltage

The input pair was first biased from a plain diode-connected replica finger fed by IB. At tt the pair then carried 1.69 mA a side instead of 2.3 mA, because the replica sat at V_DS = V_GS (0.54 V) while the pair's drains sit near 0.25 V, and the 0.13 um devices lose that much current to channel-length modulation. A cascode replica (MB1, gated by VCAS) now holds the replica's drain at the pair's drain voltage, and the pair carries 2.29 to 2.31 mA at tt, slow, slow_cold and fast. The first case was seen in an operating-point run of the LNTA with the 1 kohm output loads at all four corners.
