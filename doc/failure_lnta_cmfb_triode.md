# LNTA common-mode pair in triode at 1.08 V

The common-mode pair drove the load gates (VPG) directly, so MN1's drain sat at the gate voltage that the PMOS loads need. At the slow corner that is 0.22 V, while the pair's tail node was at 0.19 V. An operating point of the LNTA at slow, with 1 kohm loads to VDD/2, showed 28 mV across MN1 against a saturation voltage of 148 mV, 24 mV of margin on the tail MB3 and an output common mode 49 mV below VMID. At tt MN1 was also just below saturation. VPG cannot rise, since the loads need their source-gate voltage and the 0.18 V drop across their degeneration.

MN1's drain is now a node of its own (DD). MPD's gate stays on VPG, its drain is DD, and RLS (38 kohm) joins DD to VPG while MLS sinks about 7 uA from VPG, so DD sits about 0.25 V above the load gates and MPD stays saturated. MPD is 1/75 of a load, so that it carries half the tail plus MLS's current at balance. RD2 was cut to 2 kohm so that MN2's drain sits near MN1's, and the common-mode pair was widened to 80 um to lift the tail node. In the notch bench (`signoff sim signoff/frontend.toml notch --corner slow`) the least saturation margin of the cascodes, loads and common-mode devices is now 70 mV (MLS), and the output common mode is 13 mV below VMID.
