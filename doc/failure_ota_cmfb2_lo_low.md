# Output CMFB loop short of margin with the LO held low

## Case
The loops testbench opened the OTA's two CMFB loops only with LO0 high. With every LO phase held low, which is the state of the whole calibration, the output CMFB loop of the I TIA, opened at the gates of XM9 and XM10, read 45.0, 45.2, 39.2 and 40.2 deg at tt, slow, slow_cold and fast against its 45 deg (loops testbench on the schematic, commit 14d8570). Opened at the gate of XM12 in a copy of the same deck, it read 50.0, 42.7 and 44.6 deg at tt, slow_cold and fast. A 20 uA common-mode step into each I output at tt, with the LO held low, rang at about 100 MHz, each extreme 0.26 of the one before. With LO0 high the loop had 60.8 deg or more.

## Cause
With every mixer switch open nothing holds the OTA's input common mode. It follows the outputs through R_F and C_F, and the PMOS input pair with its tail and the first stage closes a second common-mode path around the output CMFB loop, which costs it about 20 deg. With LO0 high the closed switches tie the inputs to the mixer's RF nodes and their 4 pF coupling capacitors, which hold that common mode.

## Fix
The TIA network ties its inputs' common mode to VSS at the loop's crossover. Two 2 pF MIM capacitors go from the inputs to a common node, and a 200 ohm rppd goes from that node to VSS. The capacitor across the inputs is 9 pF, so the differential capacitance stays at 10 pF and the differential loop does not change. The 200 ohm keeps the tie from loading the LNTA's 3 f_LO common-mode current through the closed switches.

Attempts, each with the loops testbench at the four corners and the notch testbench at slow (schematic):

| Tie | Output CMFB, LO low, tt / slow / slow_cold / fast (deg) | notch_hrr3_estimate at slow | Result |
|---|---|---|---|
| none | 45.0 / 45.2 / 39.2 / 40.2 | 26.49 dB | row missed |
| 2 pF from each input straight to VSS, 9 pF across | 57.4 / 59.8 / 54.2 / 51.8 | 26.33 dB | left out, the open notch margin item lost 0.16 dB |
| 2 pF from each input to a node 200 ohm from VSS, 9 pF across | 59.2 / 61.3 / 55.7 / 53.5 | 26.49 dB | kept |

The tie straight to VSS also loads the LNTA outputs' common mode at 3 GHz through the closed I switches, and the notch testbench's common-mode current rose from -2.82 to -1.94 dB of the differential. With 200 ohm in series it reads -2.89 dB.

With the tie kept, the loop opened at XM9 and XM10 reads 63.0 deg or more with LO0 high, and opened at XM12 it reads 62.5, 58.2 and 56.7 deg at tt, slow_cold and fast with the LO held low. The same common-mode step at tt peaks at 2.0 mV instead of 3.4 mV and its second extreme is 0.07 of the first. The TIA's differential loop keeps 64.5, 65.3, 65.7 and 64.0 deg. The LNTA's CMFB loop, which sees the tie through the closed switches, loses 0.8 to 1.7 deg and keeps 58.0, 62.3, 55.1 and 51.8 deg. Single runs at slow of frontend (hrr3 29.08 dB, conversion gain 22.36 dB, code 19 against a swept optimum of 19, DONE at 525.1 ns), detlatch (reading 157.7 mV, detector_noise 1.702 %, detector_linearity 1.854 %, detector_carry 2.755 %), caltone and lnta_noise gave the figures of the CI run on commit e202356 within 0.01 of their units. The XM12 break and the step ran in copies of the loops testbench's decks outside the repository, which are not kept.
