* rc-feedback tia around one ota

.subckt tia_network INP INN OUTP OUTN VSS
* 2.2 kohm feedback, contacts included
XR1 OUTP INN VSS rppd w=1u l=8.24u m=1 b=0
XR2 OUTN INP VSS rppd w=1u l=8.24u m=1 b=0
* 1.8 pF across R_F, 40 MHz pole
XC1 OUTP INN cap_cmim w=34.6u l=34.6u m=1
XC2 OUTN INP cap_cmim w=34.6u l=34.6u m=1
* 9 pF across and 1 pF from XC4 and XC5 in series, 10 pF differential, keep the virtual ground low at the LO and its harmonics
XC3 INP INN cap_cmim w=77.4u l=77.4u m=1
* common-mode tie. with every mixer switch open the inputs' common mode would follow the outputs through R_F
* and cost the output cmfb loop about 20 deg; 200 ohm keeps the tie off the lnta's 3 f_LO common-mode current
XC4 INP CMT cap_cmim w=36.5u l=36.5u m=1
XC5 INN CMT cap_cmim w=36.5u l=36.5u m=1
XR3 CMT VSS VSS rppd w=2u l=1.3u m=1 b=0
.ends

* the network is its own subcircuit so that the loops testbench can open the loop between it and the ota
.subckt tia VDD VSS INP INN OUTP OUTN VCM IB
Xamp VDD VSS INP INN OUTP OUTN VCM IB ota
Xnet INP INN OUTP OUTN VSS tia_network
.ends
