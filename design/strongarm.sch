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
C {ipin.sym} -400 -520 0 0 {name=p4 lab=STROBE}
C {opin.sym} -400 -550 0 0 {name=p5 lab=CMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M30 l=0.13u w=4.48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=STROBEB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {strobe inverter, the devices of the kit's sg13g2_inv_4} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M31 l=0.13u w=2.96u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=STROBEB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=STROBE}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
T {strobe inverter, the devices of the kit's sg13g2_inv_4} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=STROBEB}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
T {tail switch, strong enough to decide at 0.45 V at slow_cold} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M1 l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=XA}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VDD}
T {input, 64 um2, wide for a low overdrive at 0.2 V, separate instances} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M2 l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VDD}
T {input, 64 um2, wide for a low overdrive at 0.2 V, separate instances} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=0.25u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=XA}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=QA}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDD}
T {regenerative pair, short, as at 0.5 um regeneration stalls at slow} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M4 l=0.25u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=QA}
C {lab_pin.sym} 1940 30 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=VDD}
T {regenerative pair, short, as at 0.5 um regeneration stalls at slow} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M5 l=0.25u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=QA}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=VSS}
T {regenerative pair, short, sets the trip point near 0.45 V} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M6 l=0.25u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=QB}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=QA}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=VSS}
T {regenerative pair, short, sets the trip point near 0.45 V} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l37 lab=QA}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=STROBEB}
C {lab_pin.sym} 340 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l40 lab=VSS}
T {output reset} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 210 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=STROBEB}
C {lab_pin.sym} 660 270 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 660 240 0 0 {name=l44 lab=VSS}
T {output reset} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 0 {name=l45 lab=XA}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=STROBEB}
C {lab_pin.sym} 980 270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 980 240 0 0 {name=l48 lab=VSS}
T {inner node reset, no memory between strobes} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l49 lab=XB}
C {lab_pin.sym} 1260 240 0 0 {name=l50 lab=STROBEB}
C {lab_pin.sym} 1300 270 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1300 240 0 0 {name=l52 lab=VSS}
T {inner node reset, no memory between strobes} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1580 240 0 0 {name=l54 lab=QA}
C {lab_pin.sym} 1620 270 0 0 {name=l55 lab=QAB}
C {lab_pin.sym} 1620 240 0 0 {name=l56 lab=VDD}
T {strong pull-up, trips only once QA rises well above mid-supply} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 240 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 210 0 0 {name=l57 lab=QAB}
C {lab_pin.sym} 1900 240 0 0 {name=l58 lab=QA}
C {lab_pin.sym} 1940 270 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1940 240 0 0 {name=l60 lab=VSS}
T {weak, isolates QA from the state of the set-reset latch} 1960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 240 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 210 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2220 240 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 2260 270 0 0 {name=l63 lab=QBB}
C {lab_pin.sym} 2260 240 0 0 {name=l64 lab=VDD}
T {strong pull-up, trips only once QB rises well above mid-supply} 2280 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l65 lab=QBB}
C {lab_pin.sym} -20 480 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 20 510 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l68 lab=VSS}
T {weak, isolates QB from the state of the set-reset latch} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 480 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 300 480 0 0 {name=l70 lab=QAB}
C {lab_pin.sym} 340 510 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 340 480 0 0 {name=l72 lab=VDD}
T {nand, QAB low sets Q} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 480 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 620 480 0 0 {name=l74 lab=QN}
C {lab_pin.sym} 660 510 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 660 480 0 0 {name=l76 lab=VDD}
T {nand} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 940 480 0 0 {name=l78 lab=QAB}
C {lab_pin.sym} 980 510 0 0 {name=l79 lab=S1}
C {lab_pin.sym} 980 480 0 0 {name=l80 lab=VSS}
T {nand, series pull-down} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l81 lab=S1}
C {lab_pin.sym} 1260 480 0 0 {name=l82 lab=QN}
C {lab_pin.sym} 1300 510 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1300 480 0 0 {name=l84 lab=VSS}
T {nand, series pull-down} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1580 480 0 0 {name=l86 lab=QBB}
C {lab_pin.sym} 1620 510 0 0 {name=l87 lab=QN}
C {lab_pin.sym} 1620 480 0 0 {name=l88 lab=VDD}
T {nand, QBB low sets QN} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 480 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1900 480 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1940 510 0 0 {name=l91 lab=QN}
C {lab_pin.sym} 1940 480 0 0 {name=l92 lab=VDD}
T {nand} 1960 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 480 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 450 0 0 {name=l93 lab=QN}
C {lab_pin.sym} 2220 480 0 0 {name=l94 lab=QBB}
C {lab_pin.sym} 2260 510 0 0 {name=l95 lab=S2}
C {lab_pin.sym} 2260 480 0 0 {name=l96 lab=VSS}
T {nand, series pull-down} 2280 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l97 lab=S2}
C {lab_pin.sym} -20 720 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 20 750 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 720 0 0 {name=l100 lab=VSS}
T {nand, series pull-down} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 300 720 0 0 {name=l102 lab=QN}
C {lab_pin.sym} 340 750 0 0 {name=l103 lab=CMP}
C {lab_pin.sym} 340 720 0 0 {name=l104 lab=VDD}
T {output inverter} 360 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=l105 lab=CMP}
C {lab_pin.sym} 620 720 0 0 {name=l106 lab=QN}
C {lab_pin.sym} 660 750 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 660 720 0 0 {name=l108 lab=VSS}
T {output inverter} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 940 720 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 980 750 0 0 {name=l111 lab=QDUMMY}
C {lab_pin.sym} 980 720 0 0 {name=l112 lab=VDD}
T {dummy load, equal load on Q and QN} 1000 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l113 lab=QDUMMY}
C {lab_pin.sym} 1260 720 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 1300 750 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1300 720 0 0 {name=l116 lab=VSS}
T {dummy load, equal load on Q and QN} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 720 0 0 {name=CWA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l117 lab=QA}
C {lab_pin.sym} 1600 750 0 0 {name=l118 lab=VSS}
T {latch wiring} 1640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 720 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 690 0 0 {name=l119 lab=QB}
C {lab_pin.sym} 1920 750 0 0 {name=l120 lab=VSS}
T {latch wiring} 1960 760 0 0 0.2 0.2 {}
