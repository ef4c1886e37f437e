# Steering a larger share of the mirror did not raise the signal

Case: to raise the signal at slow, the steered share of the PMOS mirror was doubled from a tenth to a fifth (two output units, eight into the replica drain, replica cascodes of two fingers). In detlatch the signal at the optimum stayed at 90 mV over four cycles at tt and 42 mV at slow, while the charge step at the start of each integration grew. The replica current is fixed, so every change of the squarer current reaches C_INT through one path or the other, and the share only sets the standing current that is switched.

Fix: the tenth was restored. The signal is raised only by the swing at the squarer gates (the preamplifier) or by a smaller C_INT, which is why the buffer's input devices were made smaller.
