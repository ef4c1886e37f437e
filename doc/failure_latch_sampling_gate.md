# Latch testbench's sampling gates did not settle at slow_cold

Case: the first cut of benches/latch.sp sampled each input onto its 0.75 pF MIM capacitor through a transmission gate (NMOS 4 um, PMOS 8 um, 0.13 um) driven between VSS and VDD. At slow_cold with the common mode at VDD/2 both halves sat near threshold, and the capacitors moved only a fraction of each step within the 1.8 ns sample phase. The decision-time run, which strobes offset +/- 0.2 mV in alternate cycles, applied about +/- 0.02 mV instead, so CMP did not toggle and latch_decide_ns read the 5 ns failure value.

Fix: NMOS gates whose high level is VDD above the common mode, as a bootstrapped switch's would be. The capacitors then settle in every cycle, and the testbench still reads the difference on the capacitors themselves, so the gates' charge injection stays out of the offset.
