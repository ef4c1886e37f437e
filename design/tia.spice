* rc-feedback tia around one ota

.subckt tia_network INP INN OUTP OUTN VSS
* 2.2 kohm feedback, contacts included
XR1 OUTP INN VSS rppd w=1u l=8.24u m=1 b=0
XR2 OUTN INP VSS rppd w=1u l=8.24u m=1 b=0
* 1.8 pF across R_F, 40 MHz pole
XC1 OUTP INN cap_cmim w=34.6u l=34.6u m=1
XC2 OUTN INP cap_cmim w=34.6u l=34.6u m=1
* 10 pF across the inputs keeps the virtual ground low at the LO and its harmonics
XC3 INP INN cap_cmim w=81.6u l=81.6u m=1
.ends

* the network is its own subcircuit so that the loops testbench can open the loop between it and the ota
.subckt tia VDD VSS INP INN OUTP OUTN VCM IB
Xamp VDD VSS INP INN OUTP OUTN VCM IB ota
Xnet INP INN OUTP OUTN VSS tia_network
.ends
