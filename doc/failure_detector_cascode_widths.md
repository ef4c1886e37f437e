# Signal and replica cascodes of different finger width

Case: the signal cascode was 20 um in four fingers and the replica cascodes 2.4 um in one, at nearly the same current density. In detlatch with the preamplifier the squarer drain sat 3.0 mV below the replica drain at fast and 1.7 mV below it at slow_cold. A squarer at 0.13 um turns a few millivolts of drain difference into an error current comparable with the signal.

Fix: the signal cascode has ten 2 um fingers and each replica cascode is one 2 um finger, so both see the same narrow-width threshold. The drains then matched within 0.2 mV at tt, and the no-input reading at tt fell from 146 mV to 119 mV over four cycles.
