# One preamplifier stage was not enough

Case: a single tailed stage with 800 ohm loads gave a gain of 2.0 at 3 GHz at slow with about 50 fF of load on each LNTA output, and the squarer gates then swung about 43 mV at START. In the detector alone the reading grew by only about 1.4 uA with that swing, so with the window at its eight-cycle limit the device noise came to several percent of the reading.

Fix: a second tailed stage, AC-coupled through 384 fF, so the gain from the LNTA output to the squarer's coupling capacitors is about 3.6 at slow (detlatch at slow). The first stage keeps the commutating cascodes that silence the tone in auto-zero, and its input load is unchanged.
