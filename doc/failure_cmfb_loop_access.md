# Common-mode loops cannot be opened from outside the OTA

## Case
The loops testbench opens the TIA's differential loop at the OTA outputs. Both common-mode loops of the OTA close inside the cell, so no break at its pins opens them, and a copy of the OTA written into the testbench would not follow a change to the schematic.

## Cause
Every node of the CMFB loops (CMC1, CMS2, CMC2) is internal, and the OTA's port list is fixed.

## Fix
benches/cmfb_loops.py runs from the loops testbench's own folder. It copies the OTA exactly as the netlist of that run holds it, moves the gates of the first-stage loads and of the second-stage loads onto new ports, and places a series voltage source and a shunt current source at each break. It then copies the testbench deck around it and computes each loop gain by double injection, once with LO0 high and once with every LO phase low, as during calibration. Each loop's row holds the worse of the two margins. It fails when it does not find exactly two opened gates per loop or when the simulation fails. Another cell with internal loops (the LNTA's CMFB) can be measured in the same way.
