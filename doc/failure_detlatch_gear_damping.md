# Gear integration moved the notch in the detlatch transient

Case: in the first detlatch run at slow the readings fell steadily from two codes above the swept optimum to two codes below it, so two of the four decisions went against the swept optimum. A 20 ns transient of the whole circuit with the bank settled and a 30 mV tone, with the step capped at 15 ps, gave an LNTA output of 0.148 V/V at code 24 and 0.156 V/V at code 26, where the .ac sweep in the same deck gives 0.143 and 0.134. The same transient at 150 mV gave the same ratios, so the LNTA was not compressing.

Cause: gear integration damps a resonance numerically when the step is a sizeable part of its period. The bond wire's branch has a Q near 15 at 3 GHz, so the damping added loss to the notch and moved its minimum. With trapezoidal integration at the same cap the transient read 0.1386 and 0.1345 (0.1428 and 0.1341 from .ac), and gear with the step capped at 3 ps read 0.1424 at code 24.

Fix: the detlatch transients use trapezoidal integration. The frontend bench's whole-circuit transient uses gear with a 5 ps cap, which may move its notch as well.
