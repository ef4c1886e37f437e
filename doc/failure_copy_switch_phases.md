# Copy switch dummies switched while the path was still open

Case: the NMOS copy switch could not pass the START level at slow_cold (VHOLD ended 82 mV below VINT at 0.73 V), so a PMOS half and a PMOS dummy were added, with the PMOS switch on HOLDB and both dummies on the opposite phase from one inverter. In detlatch at fast the held value then sat 16 mV above VINT, and 6 mV above it at tt. The PMOS dummy turned on while the PMOS switch was still conducting, so the buffer supplied its charge, and the NMOS dummy turned on together with the PMOS switch's turn-off, so both pushed C_HOLD up.

Fix: a three-inverter chain gives the phases in order. The PMOS switch turns off first (HOLDB), the NMOS switch and the PMOS dummy switch next (HOLDD), and the NMOS dummy last (HOLDDB), so every dummy acts on an isolated C_HOLD.
