v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -360 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -400 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 -440 0 0 {name=p7 lab=XP}
C {iopin.sym} -300 -480 0 0 {name=p8 lab=XN}
C {ipin.sym} -300 -520 0 0 {name=p9 lab=IB}
C {ipin.sym} -300 -560 0 0 {name=p10 lab=VMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=NB0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input replica, 1/46 of the pair, 50 uA gives 2.3 mA a side} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1 l=0.13u w=12.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1/46 of a cascode, keeps MB0 at the pair's drain voltage} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MB2 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=NP0}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {half finger, about 25 uA for the cascode bias} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=NP0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=NP0}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {long for mirror accuracy} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=NP0}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {1:1 copy of MP0} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MCR l=0.13u w=6.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=NXR}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {1/92 of a cascode, cascode density at 25 uA} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RX w=0.5u l=22u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l25 sig_type=std_logic lab=NXR}
C {lab_pin.sym} 0 270 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {about 11.5 kohm, cascode node near 0.21 V at slow, 45 mV above the pair's saturation} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 240 0 0 {name=CIP model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=l27 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 270 0 0 {name=l28 sig_type=std_logic lab=GP}
T {5 pF, about 15x the gate capacitance} 440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 240 0 0 {name=CIN model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=l29 sig_type=std_logic lab=INN}
C {lab_pin.sym} 800 270 0 0 {name=l30 sig_type=std_logic lab=GN}
T {5 pF, about 15x the gate capacitance} 840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 240 0 0 {name=RBP w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 210 0 0 {name=l31 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1200 270 0 0 {name=l32 sig_type=std_logic lab=GP}
T {20 kohm, noise well below the 50 ohm source} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 240 0 0 {name=RBN w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 210 0 0 {name=l33 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1600 270 0 0 {name=l34 sig_type=std_logic lab=GN}
T {20 kohm, noise well below the 50 ohm source} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=M1P l=0.13u w=276u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l35 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1980 240 0 0 {name=l36 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2020 270 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 240 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {46 fingers of 6 um, 2.3 mA, gm near 32 mS} 2040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M1N l=0.13u w=276u ng=46 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 480 0 0 {name=l40 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 510 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {46 fingers of 6 um, 2.3 mA, gm near 32 mS} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M2P l=0.13u w=576u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l43 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 480 0 0 {name=l44 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 420 510 0 0 {name=l45 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 480 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {144 fingers of 4 um, gm 36 mS at slow so 2/gmc stays near 55 ohm; 0.2 um gave no better loss with the mixer load} 440 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M2N l=0.13u w=576u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l47 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 480 0 0 {name=l48 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 820 510 0 0 {name=l49 sig_type=std_logic lab=XP}
C {lab_pin.sym} 820 480 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {144 fingers of 4 um, gm 36 mS at slow so 2/gmc stays near 55 ohm; 0.2 um gave no better loss with the mixer load} 840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=M3P l=0.3u w=360u ng=90 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l51 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 480 0 0 {name=l52 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1220 450 0 0 {name=l53 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 1220 480 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {wide for headroom at 1.08 V} 1240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=M3N l=0.3u w=360u ng=90 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 480 0 0 {name=l56 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1620 450 0 0 {name=l57 sig_type=std_logic lab=SLP}
C {lab_pin.sym} 1620 480 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {wide for headroom at 1.08 V} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 480 0 0 {name=RLN w=10u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 450 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 510 0 0 {name=l60 sig_type=std_logic lab=SLN}
T {80 ohm, gm R near 1.5 against the load noise} 2040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RLP w=10u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 750 0 0 {name=l62 sig_type=std_logic lab=SLP}
T {80 ohm, gm R near 1.5 against the load noise} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 720 0 0 {name=RSP w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 690 0 0 {name=l63 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 750 0 0 {name=l64 sig_type=std_logic lab=VCMS}
T {10 kohm sense, no dc current} 440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 720 0 0 {name=RSN w=0.5u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 690 0 0 {name=l65 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 750 0 0 {name=l66 sig_type=std_logic lab=VCMS}
T {10 kohm sense, no dc current} 840 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MB3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l67 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1180 720 0 0 {name=l68 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 750 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 720 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {tail at the replica density, about 45 uA} 1240 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MN1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l71 sig_type=std_logic lab=DD}
C {lab_pin.sym} 1580 720 0 0 {name=l72 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1620 750 0 0 {name=l73 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1620 720 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {weak inversion, wide so the tail keeps 40 mV of margin at slow_cold} 1640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=MN2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l75 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1980 720 0 0 {name=l76 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 2020 750 0 0 {name=l77 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2020 720 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {weak inversion, wide so the tail keeps 40 mV of margin at slow_cold} 2040 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPD l=0.3u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l79 sig_type=std_logic lab=DD}
C {lab_pin.sym} -20 960 0 0 {name=l80 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 20 930 0 0 {name=l81 sig_type=std_logic lab=SD}
C {lab_pin.sym} 20 960 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {1/75 of a load, half the tail plus MLS at balance; drain lifted by RLS so MN1 keeps headroom} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 960 0 0 {name=RD w=0.5u l=11.36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 930 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 990 0 0 {name=l84 sig_type=std_logic lab=SD}
T {75x the load resistor} 440 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=MPD2 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 0 {name=l85 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 780 960 0 0 {name=l86 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 820 930 0 0 {name=l87 sig_type=std_logic lab=SD2}
C {lab_pin.sym} 820 960 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {holds MN2's drain near MN1's} 840 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 960 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 930 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 990 0 0 {name=l92 sig_type=std_logic lab=VPG}
T {0.6 pF, dominant pole of the common-mode loop} 1640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 960 0 0 {name=CWXP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 930 0 0 {name=l93 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2000 990 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {route to the BWP pin and the bank} 2040 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CWXN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l95 sig_type=std_logic lab=XN}
C {lab_pin.sym} 0 1230 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {route to the bank} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=CWOP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l97 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 1230 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {route to mixer and detector} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=CWON model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l99 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 1230 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {route to mixer and detector} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CWGP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l101 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1200 1230 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {gate route} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=CWGN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l103 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1600 1230 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {gate route} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MLS l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l105 sig_type=std_logic lab=VPG}
C {lab_pin.sym} 1980 1200 0 0 {name=l106 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 1230 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {about 7 uA through RLS, narrow so its share of MPD's current stays small} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RLS w=0.5u l=72u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l109 sig_type=std_logic lab=DD}
C {lab_pin.sym} 0 1470 0 0 {name=l110 sig_type=std_logic lab=VPG}
T {38 kohm level shift, about 0.25 V between MN1's drain and the load gates} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=RD2 w=0.5u l=3.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 990 0 0 {name=l90 sig_type=std_logic lab=SD2}
T {2 kohm; without it the whole circuit's operating point needs source stepping, five times slower} 1240 1000 0 0 0.2 0.2 {}
