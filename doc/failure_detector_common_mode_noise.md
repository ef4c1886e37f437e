# Preamplifier common-mode noise on the floating squarer gates

Case: the noise estimate of detlatch at slow came to about 14.5 mV per reading, 6.9 % of the optimum's reading for a comparison, against 1.3 %. The .noise breakdown at 10 MHz put more than half of it in the tail bias chain of the preamplifier (MTB, MPT, MPB, MBN, MB and the bias cell's mirrors). Noise on the tail gate changes the second stage's tail current, which moves the common mode of AP and AN. The squarer gates float between auto-zeroes and follow that common mode through their coupling capacitors, while the replica gates do not, so the squarer current follows it with the whole quad's transconductance.

Not mended. Filtering the tail gate cannot reach the 1 nV/rtHz that this path needs in the 1 to 30 MHz band without a microsecond time constant. A squarer whose output does not depend on its input common mode (a Gilbert quad with both inputs on the signal), or a replica whose gates see the same common mode without loading the outputs differentially, is the next step.
