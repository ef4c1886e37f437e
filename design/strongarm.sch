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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {tail switch, carries the wider input pair} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1 l=1u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=XA}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
T {input, 64 um2 for 1 mV offset (sigma), separate instances} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2 l=1u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=XB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VSS}
T {input, 64 um2 for 1 mV offset (sigma), separate instances} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=QA}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=XA}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
T {regenerative pair, 8 um2, its offset is divided by the gain of the input pair} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M4 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=QA}
C {lab_pin.sym} 1300 30 0 0 {name=l19 lab=XB}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VSS}
T {regenerative pair, 8 um2, its offset is divided by the gain of the input pair} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=QA}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDD}
T {regenerative pair, 8 um2, matched with the NMOS pair} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M6 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=QA}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=VDD}
T {regenerative pair, 8 um2, matched with the NMOS pair} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=QA}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=STROBE}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=VDD}
T {output precharge, sized for the wider pairs} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=QB}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=STROBE}
C {lab_pin.sym} 20 210 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=VDD}
T {output precharge, sized for the wider pairs} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l37 lab=XA}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=STROBE}
C {lab_pin.sym} 340 210 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 340 240 0 0 {name=l40 lab=VDD}
T {inner node precharge, no memory between strobes} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l41 lab=XB}
C {lab_pin.sym} 620 240 0 0 {name=l42 lab=STROBE}
C {lab_pin.sym} 660 210 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 660 240 0 0 {name=l44 lab=VDD}
T {inner node precharge, no memory between strobes} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=ln1 lab=S1}
C {lab_pin.sym} 940 240 0 0 {name=ln2 lab=QAB}
C {lab_pin.sym} 980 210 0 0 {name=ln3 lab=VDD}
C {lab_pin.sym} 980 240 0 0 {name=ln4 lab=VDD}
T {nor, QAB high clears Q} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 240 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=ln5 lab=Q}
C {lab_pin.sym} 1260 240 0 0 {name=ln6 lab=QN}
C {lab_pin.sym} 1300 210 0 0 {name=ln7 lab=S1}
C {lab_pin.sym} 1300 240 0 0 {name=ln8 lab=VDD}
T {nor, series pull-up doubled} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=ln9 lab=Q}
C {lab_pin.sym} 1580 240 0 0 {name=ln10 lab=QAB}
C {lab_pin.sym} 1620 270 0 0 {name=ln11 lab=VSS}
C {lab_pin.sym} 1620 240 0 0 {name=ln12 lab=VSS}
T {nor} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 240 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 210 0 0 {name=ln13 lab=Q}
C {lab_pin.sym} 1900 240 0 0 {name=ln14 lab=QN}
C {lab_pin.sym} 1940 270 0 0 {name=ln15 lab=VSS}
C {lab_pin.sym} 1940 240 0 0 {name=ln16 lab=VSS}
T {nor} 1960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 240 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 270 0 0 {name=ln17 lab=S2}
C {lab_pin.sym} 2220 240 0 0 {name=ln18 lab=QBB}
C {lab_pin.sym} 2260 210 0 0 {name=ln19 lab=VDD}
C {lab_pin.sym} 2260 240 0 0 {name=ln20 lab=VDD}
T {nor, QBB high clears QN} 2280 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=ln21 lab=QN}
C {lab_pin.sym} -20 480 0 0 {name=ln22 lab=Q}
C {lab_pin.sym} 20 450 0 0 {name=ln23 lab=S2}
C {lab_pin.sym} 20 480 0 0 {name=ln24 lab=VDD}
T {nor, series pull-up doubled} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 480 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 450 0 0 {name=ln25 lab=QN}
C {lab_pin.sym} 300 480 0 0 {name=ln26 lab=QBB}
C {lab_pin.sym} 340 510 0 0 {name=ln27 lab=VSS}
C {lab_pin.sym} 340 480 0 0 {name=ln28 lab=VSS}
T {nor} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 480 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 450 0 0 {name=ln29 lab=QN}
C {lab_pin.sym} 620 480 0 0 {name=ln30 lab=Q}
C {lab_pin.sym} 660 510 0 0 {name=ln31 lab=VSS}
C {lab_pin.sym} 660 480 0 0 {name=ln32 lab=VSS}
T {nor} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l77 lab=CMP}
C {lab_pin.sym} 940 480 0 0 {name=l78 lab=QN}
C {lab_pin.sym} 980 450 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 980 480 0 0 {name=l80 lab=VDD}
T {output inverter} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l81 lab=CMP}
C {lab_pin.sym} 1260 480 0 0 {name=l82 lab=QN}
C {lab_pin.sym} 1300 510 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1300 480 0 0 {name=l84 lab=VSS}
T {output inverter} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l85 lab=QDUMMY}
C {lab_pin.sym} 1580 480 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 1620 450 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1620 480 0 0 {name=l88 lab=VDD}
T {dummy load, equal load on Q and QN} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 480 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 0 {name=l89 lab=QDUMMY}
C {lab_pin.sym} 1900 480 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1940 510 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1940 480 0 0 {name=l92 lab=VSS}
T {dummy load, equal load on Q and QN} 1960 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 480 0 0 {name=CWA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2240 450 0 0 {name=l93 lab=QA}
C {lab_pin.sym} 2240 510 0 0 {name=l94 lab=VSS}
T {latch wiring} 2280 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l95 lab=QB}
C {lab_pin.sym} 0 750 0 0 {name=l96 lab=VSS}
T {latch wiring} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=ln33 lab=QAB}
C {lab_pin.sym} 300 720 0 0 {name=ln34 lab=QA}
C {lab_pin.sym} 340 690 0 0 {name=ln35 lab=VDD}
C {lab_pin.sym} 340 720 0 0 {name=ln36 lab=VDD}
T {isolates QA from the state of the set-reset latch} 360 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 0 {name=ln37 lab=QAB}
C {lab_pin.sym} 620 720 0 0 {name=ln38 lab=QA}
C {lab_pin.sym} 660 750 0 0 {name=ln39 lab=VSS}
C {lab_pin.sym} 660 720 0 0 {name=ln40 lab=VSS}
T {strong pull-down, trips only once QA falls well below mid-supply} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=ln41 lab=QBB}
C {lab_pin.sym} 940 720 0 0 {name=ln42 lab=QB}
C {lab_pin.sym} 980 690 0 0 {name=ln43 lab=VDD}
C {lab_pin.sym} 980 720 0 0 {name=ln44 lab=VDD}
T {isolates QB from the state of the set-reset latch} 1000 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=ln45 lab=QBB}
C {lab_pin.sym} 1260 720 0 0 {name=ln46 lab=QB}
C {lab_pin.sym} 1300 750 0 0 {name=ln47 lab=VSS}
C {lab_pin.sym} 1300 720 0 0 {name=ln48 lab=VSS}
T {strong pull-down, trips only once QB falls well below mid-supply} 1320 760 0 0 0.2 0.2 {}
