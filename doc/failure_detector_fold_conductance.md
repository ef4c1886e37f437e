# Signal current lost in the fold

Case: in a transient of the detector alone at slow, driven through 200 ohm at the swing of the optimum, the squarer's current rose by about 5 uA with the tone while C_A received about 2 uA more. The steering device carries only the 1 to 5 uA that reaches the capacitor, so its source impedance is tens of kilohm. The mirror output, the 20 uA source and the auto-zero cell at the fold node XF were single devices, and the mirror output sat at the edge of triode, so most of the change went into their output conductance instead of into the steering device.

Fix: the mirror output and the 20 uA source feed XF through a PMOS cascode (MPC) whose gate follows a replica of the mirror output (MPCD), the auto-zero cell has its own NMOS cascode (MKC), and the squarer drains got a cascode with the replica's gate bias so that their drain voltages match. The reading of the same swing then rose from about 100 mV to about 230 mV in eight cycles.
