v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -430 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=INN}
C {opin.sym} -400 -520 0 0 {name=p4 lab=OUTP}
C {opin.sym} -400 -550 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -400 -580 0 0 {name=p6 lab=VCM}
C {iopin.sym} -400 -610 0 0 {name=p7 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.3u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {bias diode, 50 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=0.3u w=4u ng=1 m=96 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 340 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VDD}
T {tail 2.4 mA, wide for headroom at 1.08 V} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.2u w=720u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=X1N}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=TAIL}
T {15 mS a side at slow near weak inversion, L 0.2 for gain} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=0.2u w=720u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=X1P}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=TAIL}
T {15 mS a side at slow near weak inversion, L 0.2 for gain} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 l=0.2u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=X1N}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=CMC1}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VSS}
T {first-stage load, 1.2 mA} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.2u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=X1P}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=CMC1}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VSS}
T {first-stage load, 1.2 mA} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M7 l=0.2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=X1N}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=VSS}
T {second stage, half the load current, 0.6 mA} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M8 l=0.2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=X1P}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=VSS}
T {second stage, half the load current, 0.6 mA} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M9 l=0.3u w=4u ng=1 m=22 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=CMC2}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VDD}
T {22 units, balances half the first-stage current} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M10 l=0.3u w=4u ng=1 m=22 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 300 260 0 0 {name=l38 lab=CMC2}
C {lab_pin.sym} 340 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 340 260 0 0 {name=l40 lab=VDD}
T {22 units, balances half the first-stage current} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R1 w=1u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l41 lab=X1N}
C {lab_pin.sym} 640 290 0 0 {name=l42 lab=ZP}
T {300 ohm nulling resistor} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R2 w=1u l=0.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l43 lab=X1P}
C {lab_pin.sym} 960 290 0 0 {name=l44 lab=ZN}
T {300 ohm nulling resistor} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=C1 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 1280 290 0 0 {name=l46 lab=ZP}
T {1.2 pF Miller, TIA loop PM near 66 deg} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=C2 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 1600 290 0 0 {name=l48 lab=ZN}
T {1.2 pF Miller, TIA loop PM near 66 deg} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 260 0 0 {name=R3 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 230 0 0 {name=l49 lab=X1N}
C {lab_pin.sym} 1920 290 0 0 {name=l50 lab=CMC1}
T {20 k sense onto the load gates} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 260 0 0 {name=R4 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 230 0 0 {name=l51 lab=X1P}
C {lab_pin.sym} 2240 290 0 0 {name=l52 lab=CMC1}
T {20 k sense onto the load gates} 2280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l53 lab=X1N}
C {lab_pin.sym} 0 550 0 0 {name=l54 lab=CMC1}
T {0.3 pF bypass of the sense resistor} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 520 0 0 {name=C4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l55 lab=X1P}
C {lab_pin.sym} 320 550 0 0 {name=l56 lab=CMC1}
T {0.3 pF bypass of the sense resistor} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=R5 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 640 550 0 0 {name=l58 lab=CMS2}
T {20 k sense, light beside R_F} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 520 0 0 {name=R6 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 490 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 960 550 0 0 {name=l60 lab=CMS2}
T {20 k sense, light beside R_F} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=M11 l=0.3u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l61 lab=TC2}
C {lab_pin.sym} 1260 520 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 1300 490 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1300 520 0 0 {name=l64 lab=VDD}
T {output CMFB tail 50 uA} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M12 l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l65 lab=DA2}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=CMS2}
C {lab_pin.sym} 1620 490 0 0 {name=l67 lab=TC2}
C {lab_pin.sym} 1620 520 0 0 {name=l68 lab=TC2}
T {PMOS pair for inputs at VCM} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 520 0 0 {name=M13 l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 550 0 0 {name=l69 lab=DB2}
C {lab_pin.sym} 1900 520 0 0 {name=l70 lab=VCM}
C {lab_pin.sym} 1940 490 0 0 {name=l71 lab=TC2}
C {lab_pin.sym} 1940 520 0 0 {name=l72 lab=TC2}
T {PMOS pair for inputs at VCM} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=M14 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l73 lab=DA2}
C {lab_pin.sym} 2220 520 0 0 {name=l74 lab=DA2}
C {lab_pin.sym} 2260 550 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2260 520 0 0 {name=l76 lab=VSS}
T {diode load} 2280 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M15 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l77 lab=DB2}
C {lab_pin.sym} -20 780 0 0 {name=l78 lab=DB2}
C {lab_pin.sym} 20 810 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l80 lab=VSS}
T {diode load} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M16 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l81 lab=CMC2}
C {lab_pin.sym} 300 780 0 0 {name=l82 lab=DA2}
C {lab_pin.sym} 340 810 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 340 780 0 0 {name=l84 lab=VSS}
T {mirror of the sense side} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M17 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l85 lab=CMC2}
C {lab_pin.sym} 620 780 0 0 {name=l86 lab=CMC2}
C {lab_pin.sym} 660 750 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 660 780 0 0 {name=l88 lab=VDD}
T {diode, 1/22 of M9 and M10} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 780 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l89 lab=X1N}
C {lab_pin.sym} 960 810 0 0 {name=l90 lab=VSS}
T {first-stage node wiring} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 780 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l91 lab=X1P}
C {lab_pin.sym} 1280 810 0 0 {name=l92 lab=VSS}
T {first-stage node wiring} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 780 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l93 lab=OUTP}
C {lab_pin.sym} 1600 810 0 0 {name=l94 lab=VSS}
T {output route to R_F and the next stage} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 780 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l95 lab=OUTN}
C {lab_pin.sym} 1920 810 0 0 {name=l96 lab=VSS}
T {output route to R_F and the next stage} 1960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 780 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2240 750 0 0 {name=l97 lab=TAIL}
C {lab_pin.sym} 2240 810 0 0 {name=l98 lab=VSS}
T {tail node wiring} 2280 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l99 lab=CMC1}
C {lab_pin.sym} 0 1070 0 0 {name=l100 lab=VSS}
T {CMFB gate line} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l101 lab=CMC2}
C {lab_pin.sym} 320 1070 0 0 {name=l102 lab=VSS}
T {CMFB gate line} 360 1080 0 0 0.2 0.2 {}
