# Whole-circuit transient paused at DONE

Case: to start the tone window a fixed delay after DONE, the frontend bench paused the transient with `stop when v(run_a) > VDD/2`, moved the LO sources' delay to the pause time with `alter @vlo0[pulse] = [...]`, and resumed it until the end of the window. A small deck without XSPICE devices resumed correctly. The whole circuit at slow paused at 388 ns as intended, but the resume stopped at once with "Too many iterations without convergence", and ngspice then ran the transient again from time zero.

Cause: not found. The same failure came with and without hysteresis on the adc_bridge and with trapezoidal damping (xmu 0.45), so the resume of a circuit with d_cosim and bridges after an alter is the likely cause. Note that ngspice prints the same message at every pause of this circuit by `stop when`, with the data up to the pause intact (see the failure note on the bench times), so the message alone does not show that the resume failed.

Fix: the transient is not paused. The testbench's sequencer ends the search at most 600 ns after CAL_EN (DONE or time-out) and raises RUN 20 ns later, and the LO and the tones start on RUN through XSPICE gates that set no time points before it, so the tone window starts a fixed delay after DONE (see the failure note on the tone window's start). An earlier fix started the LO at a fixed 660 ns, and an LO of pulse sources that ran from time zero, gated by the sequencer, was not used, because its edges would set the simulator's time points through the whole calibration.
