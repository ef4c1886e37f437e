# Replica coupling loaded the second stage

Case: the first form of the common-mode fix coupled the replica gates GR from AP and AN through two 200 fF capacitors, one per output, with GR's gate load matched to that of GP and GN together. In the detlatch noise deck at slow, run by hand with the changed netlist, the noise estimate fell from 15.95 mV to 3.03 mV, but the 3 GHz gain from the detector input to the squarer gates fell from 3.25 to 0.86. GR sits midway between two capacitors driven in antiphase, so it is a virtual ground for the differential signal, and each output was loaded by the whole 200 fF.

Fix: a 10 kohm rppd (RSP, RSN) in series with each replica coupling capacitor. The common-mode path from the outputs to GR then has a time constant of about 0.2 ns, since the series capacitance seen from GR is small, while at 3 GHz each output sees mostly the 10 kohm. The resistors' own noise reaches GR at about half its value and is not shared with the squarer gates, so a lower value trades gain for noise. 5 kohm gave about the same noise relative to the squared gain, and 2 kohm more. The second stage's loads went from 14 um to 17 um, which won back the gain at the squarer gates in the same deck (3.26 against 3.25 before the change). The first stage's loads went from 12 um to 16 um as well, and the gain in place at slow rose from 3.38 with the resistors alone to 3.83 (`signoff sim signoff/frontend.toml detlatch --corner slow`).
