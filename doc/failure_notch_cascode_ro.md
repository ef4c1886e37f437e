# Notch loss from the cascode's low output resistance

With 320 um cascodes at 0.13 um, the cascode's output conductance was 2.8 mS. Behind the 1 kohm bench load its input impedance, estimated as (1 + g_ds Z_L)/g_m, was about twice its 25 ohm at 1 GHz, while the load capacitance kept it lower at 3 GHz. The branch therefore took more signal at 1 GHz and less at 3 GHz than the plan's 2/g_mc predicts (loss 3.3 dB, rejection 21.1 dB, HRR3 27.3 dB in the notch bench at tt). The cascodes are now 160 um at 0.2 um, which lowers g_mc to about 30 mS and raises their output resistance. HRR3 at tt is then 28.5 dB with the stand-in load and 29.4 dB with the outputs at ac ground. Note that the figures still depend on the output load, so the notch bench prints them with the stand-in load and with the outputs at ac ground.
