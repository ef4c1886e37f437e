# Whole-circuit operating point after the CMFB change

With RD2 removed, so that MPD2's source sat on VDD, every operating point of the whole circuit at slow failed Newton and both kinds of gmin stepping and converged only by source stepping. One operating point of the gainloss sweep deck took 8.9 s against 1.7 s with the previous LNTA, and each 64-code sweep of the gainloss bench took 15 to 22 minutes, so that `signoff sim signoff/frontend.toml gainloss --corner slow` ran past its 45 minute time-out on a machine shared with other simulations. Trial operating points showed that the cascodes and the level shift converge with dynamic gmin stepping and that RD2 alone made the difference. RD2 is back at 2 kohm, which lowers MN2's drain by about 40 mV, and the same operating point now converges by dynamic gmin stepping in 3.5 s.
