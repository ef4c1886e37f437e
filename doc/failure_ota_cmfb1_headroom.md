# OTA first-stage CMFB without headroom at 1.08 V

## Case
The first cut of the OTA set the first-stage common mode with an error amplifier. A PMOS pair compared the sensed common mode of X1P and X1N with the gate voltage of a diode-connected replica of the second-stage NMOS, and its diode load drove the gates of the first-stage loads. At tt and fast the loop held X1 within 20 mV of the replica. At slow and slow_cold the operating point of the TIA with the mixer at its input settled with X1 at 0.86 V and 1.05 V and both outputs near 40 mV and 20 mV.

## Cause
The error amplifier's inputs sit at the second stage's gate voltage, 0.5 to 0.58 V. A PMOS pair there needs its source near 1.1 V, which is above the 1.08 V supply, so the amplifier lost its tail and the loop latched in a state where the loads could not match the tail current. An NMOS pair has no room for a tail at that input level either.

## Fix
The first-stage common mode is now sensed by two 20 kohm rppd resistors straight onto the gates of the first-stage loads, with 0.3 pF across each resistor. The second-stage NMOS devices share the loads' length and are 24/40 of their width, so the second-stage current follows the tail current at every corner without a reference voltage. The output CMFB keeps its PMOS pair against VCM, where the inputs are at 0.36 to 0.44 V. An .op of the TIA with the mixer at its input, followed by the loop runs of the loops testbench, showed the fix at all four corners.
