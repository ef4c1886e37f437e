# OTA input pair at minimum length

## Case
With the input pair at 320 um by 0.13 um the open-loop gain of the OTA inside the TIA was 39.7 dB at 1 MHz and 31.6 dB at 30 MHz at tt. The TIA loop gain was 14 dB at 20 MHz and 9.4 dB at 30 MHz.

## Cause
At 1 mA the 0.13 um pair had an output conductance of 0.96 mS, larger than that of its loads, so the first stage gave a gain of only 9.

## Fix
The pair length is 0.2 um. At 480 um its output conductance fell to 0.45 mS with the transconductance unchanged, and the open-loop gain rose to 45.7 dB at 1 MHz. The pair was then widened to 720 um and the tail raised to 2.4 mA, because 480 um at 2 mA gave only 12 mS at the slow corner. It now gives 15.4 mS at slow and 17.9 mS at tt, and the OTA draws 3.58 mA at tt. The TIA testbench with the mixer at its input showed each step.
