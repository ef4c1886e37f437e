# Detector net named GND shorted the bias ladder

Case: the first detector schematic labelled the dump-side cascode gate `GND`. The detlatch run at tt showed every ladder tap below 80 mV and no current in the squarer, because ngspice reads a node called `gnd` as node 0, so the pass gate tied the 0.5 VDD tap to ground.

Fix: the gate nets are now `GNINT`, `GNDUMP`, `GPINT` and `GPDUMP`. No net in the detector or latch may be called `gnd` in any case.
