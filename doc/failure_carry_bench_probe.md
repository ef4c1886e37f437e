# Carry bench disturbed by its own 3 GHz probe

The first version of the carry bench measured the gate settling and the bank's admittance in the same runs. The finger gates follow the channel at 3 GHz through their 30 kohm feeds, so the probe's ripple on the gates kept them outside the 5 % band and the settling read 4.6 ns at slow instead of 3.4 ns. The admittance was also taken from the conjugate phasor, which gave a negative capacitance. The gate settling now comes from two runs without the probe, the phasors are taken against cos - j sin, and the bench stops when the settled bank does not read as a lossy capacitor.
