# LNTA common-mode amplifier out of headroom at 1.08 V

With 240 um PMOS loads, the load gate (VPG) sat at 0.17 V at the slow corner. The common-mode pair's sources were at 0.14 V, so MN1 ran in triode with 30 mV across it and the output common mode settled 74 mV below VMID. The loads were widened to 360 um (less source-gate voltage), the common-mode pair was widened to 40 um at 0.5 um length for a lower threshold, and MN2 got a diode load of its own to match MN1's drain voltage. The diodes were then trimmed to 1/103 of a load so that the loads carry the pair's current with the tail split evenly. The output common mode with the 1 kohm bench loads is now 43 mV below VMID at slow, 20 mV below at slow_cold and within 5 mV at tt and fast. The case was seen in operating-point runs at slow and slow_cold.
