# Notch depth limited by the bank's midpoints

With the cascodes raised to 36 mS at slow, 2/g_mc fell from about 90 ohm to 47 ohm and the notch estimate lost about 1.6 dB of HRR3 while the loss at the fundamental fell by about 1 dB. The notch bench at slow (`signoff sim signoff/frontend.toml notch --corner slow`, with the mixer's I switches closed) reads 18.6 dB of rejection and 26.5 dB of HRR3, against the 27 dB that the architecture asks of the schematic. At the notch code the branch alone reads about 3.7 ohm, so 2/g_mc predicts about 21 dB of rejection.

Trial .ac runs of the same circuit at slow, outside the benches and not kept, with the outputs at ac ground, located the missing depth. An ideal capacitor in place of the bank gave 25.9 dB, and an ideal capacitor with 1.5 ohm in series gave 21.7 dB, against 17.7 dB with the bank. The common-mode output fell from -19 dB to -33 dB with the ideal capacitor. The bank's switch midpoints, and the A-side midpoints of the bits that are off, follow the large reactive swing on BWN, and their junction and gate capacitance to VSS take branch current to ground on one side only. A bank with 1.25 times the bit capacitance on the BWN side and 5 times on the XN side, so that the on bits' midpoints swing a fifth of BWN, gained 1.2 dB in the same trial. It costs 56 % more MIM area and leaves the off bits' midpoints as they are, so it has not been adopted. The failure is open.
