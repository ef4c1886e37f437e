# Copy switch too weak at slow and cold

Case: detlatch at slow_cold left C_HOLD 44 mV short of VINT at the end of the copy cycle. A 3 um / 0.13 um transmission gate at mid-supply (0.55 V) with VDD at 1.08 V measured 50 kohm for the NMOS and 130 kohm for the PMOS at ss and -40 C, because both devices sit at their threshold there.

Fix: the copy switch is an 8 um / 0.35 um NMOS, whose threshold is lower than the short device's (4.5 kohm for 3 um at the same point), with a dummy on the C_HOLD side. The PMOS half was removed, since it added about 7 mV of pedestal at tt and carried almost nothing at the slow corners. One code measured twice still reads 5 to 9 mV apart at slow and slow_cold (see the detector document).
