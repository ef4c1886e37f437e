* dolmen-trap core: LNTA and bank with the branch between them

.subckt core VDD VSS INP INN OUTP OUTN BWP BWN IB VMID D0 D1 D2 D3 D4 D5 CLAMP
xlnta VDD VSS INP INN OUTP OUTN BWP xn IB VMID lnta
xbank VDD VSS BWN xn D0 D1 D2 D3 D4 D5 CLAMP capbank
.ends core
