# Stand-in detector shared a net name with a digital output

Case: after the two-capacitor change, benches/cosim_check.sp ended at START (24 against the optimum 20). The stand-in detector decoded the select line as a B-source on a node named `sel`, which was also the name of the d_cosim output bit for det_sel. The analog and digital nets merged, the dac_bridge drove an unknown level (0.6 V), and C_A was selected for every trial, so every later trial was compared with its own reset capacitor.

Fix: the decoded level is on a node named `selected`. The cosimulation then ends at code 20 with DONE high (`ngspice -b benches/cosim_check.sp` from build/work/cal, tt). Net names in the stand-in decks must not repeat the names of the digital vectors.
