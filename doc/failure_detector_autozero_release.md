# Auto-zero residue left by the gate switches

Case: when the gate bias switches and the auto-zero cell opened on the same edge, the switches' charge lowered the squarer gates by 2.7 mV and the replica gates by 2.3 mV after the cell had stopped sampling. In a transient of the detector alone at slow this left about -1.5 uA on the integrator, as large as the 1.3 uA that keeps the steering device on. A longer RC delay before the cell opened did not help, because the first integration began before the cell had followed.

Fix: the gate bias switches close only while both DET_AZ and DET_PRESET are high, and cal_search drops DET_PRESET one cycle before DET_AZ. The cell samples the released gates for that cycle and for about 3 ns more (an RC delay on DET_AZ), and the preamplifier's commutating cascodes follow the cell, so the tone returns to the squarer only after the cell holds.
