# Replica tracking left a tenth of the common-mode noise

Case: with GR coupled to the outputs' common mode through capacitors equal to the squarer's, the tail bias devices MTB and MPT still gave about 11 % of their former noise in the detlatch noise deck at slow, run by hand with the changed netlist. The share did not grow with frequency, and it fell as the replica coupling capacitors were made smaller than the squarer's, so the replica cancelled too much rather than too late.

Cause: the squarer current reaches the fold node XF through the PMOS mirror MPD and MPO, while the replica current is taken at XF directly. MPD is a diode at about 0.5 V source-drain voltage and MPO sat at about 0.23 V under the cascode MPC, so the mirror's incremental gain was below one and the squarer's share of a common-mode step arrived smaller than the replica's.

Fix: a diode-side cascode MPCS, with the gate of MPC, holds MPD's drain at the level of MPO's (0.845 V against 0.851 V at slow), so the mirror gain is set by matching and the capacitor ratio alone matches the replica to the squarer. The tail bias devices then gave about 3.5 % of their former noise, with the replica capacitors equal to the squarer's. Tuning the capacitor ratio instead would have left the match to the mirror's output conductance at each corner.
