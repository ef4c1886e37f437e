# Latch strobed while V_INT was still moving

Case: with STROBE raised on the same clock edge that ends DET_INT, detlatch at tt strobed the latch while the buffered V_INT was still catching up with the integrator (5 to 10 mV behind at the end of the ramp). The strobe was also still high during the copy cycle, so the latch's kickback (about 90 mV on C_HOLD) was still settling while V_INT was copied.

Fix: cal_search makes STROBE a pulse in the second half of the strobe cycle, as the AND of the posedge control and its negedge copy. The latch fires 2.5 ns after the integration stops and is released before the copy cycle starts. The logic bench and the cosimulation were run again with this timing.
