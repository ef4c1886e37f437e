# Preamplifier common-mode noise on the floating squarer gates

Case: the noise estimate of detlatch at slow came to about 14.5 mV per reading, 6.9 % of the optimum's reading for a comparison, against 1.3 %. The .noise breakdown at 10 MHz put more than half of it in the tail bias chain of the preamplifier (MTB, MPT, MPB, MBN, MB and the bias cell's mirrors). Noise on the tail gate changes the second stage's tail current, which moves the common mode of AP and AN. The squarer gates float between auto-zeroes and follow that common mode through their coupling capacitors, while the replica gates do not, so the squarer current follows it with the whole quad's transconductance.

Filtering the tail gate cannot reach the 1 nV/rtHz that this path needs in the 1 to 30 MHz band without a microsecond time constant, and a tail bias still settling after the 100 ns warm-up would drift the readings in the same way.

Fix: the replica gates GR now take the same common mode as GP and GN. Each output drives GR through its own 10 kohm rppd and a capacitor equal to the squarer's coupling capacitor, and GR carries the gate load of GP and GN together (four units, two gate switches and twice the wire load), so the two ratios match and the differential signal cancels on GR. The auto-zero samples GR with GP and GN as before. Two further failures met on the way have notes of their own (replica coupling load, mirror gain). In detlatch at slow (`signoff sim signoff/frontend.toml detlatch --corner slow`), on the same logic and bank, the noise estimate went from 13.44 mV (9.15 % for a comparison) with the detector before the change to 2.30 mV (1.01 %), with the longer preamplifier loads and the mirror cascode included.
