# Set-reset latch load gave the StrongARM a memory

Case: the latch alone was given two matched inputs, each sampled onto 220 fF, and the input difference was stepped from -2 mV to +2 mV in 0.1 mV steps. At tt, CMP stayed at 1 for every step (detlatch, latch_error_mv pinned at its +2 mV bound). In the whole detlatch sequence the same latch reported V_INT below V_HOLD while V_INT was about 5 mV above it (cmp_worse = 1 at tt, slow and slow_cold). The NAND set-reset latch hung directly on QA and QB. The gate capacitance of each NAND input depends on the state of the other input, because its stack node is either grounded or floating. After a decision of 1, QA therefore carried more capacitance than QB, fell more slowly and lost the next race. The latch favoured its previous result by more than 2 mV.

Fix: an inverter on each of QA and QB, with a strong pull-down so that it trips only once the node has fallen well below mid-supply, and a NOR set-reset latch behind them. QA and QB now see the same load whatever the stored state. The same sweep (now -1.5 mV to +1.5 mV) flips between 0 and +0.1 mV at every corner, and with the detector unchanged both comparisons in detlatch became right at all four corners.
