v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VSS}
C {ipin.sym} -400 -430 0 0 {name=p1 lab=RFP}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=RFN}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=LO0}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=LO90}
C {ipin.sym} -400 -550 0 0 {name=p5 lab=LO180}
C {ipin.sym} -400 -580 0 0 {name=p6 lab=LO270}
C {opin.sym} -400 -610 0 0 {name=p7 lab=BIP}
C {opin.sym} -400 -640 0 0 {name=p8 lab=BIN}
C {opin.sym} -400 -670 0 0 {name=p9 lab=BQP}
C {opin.sym} -400 -700 0 0 {name=p10 lab=BQN}
C {ipin.sym} -400 -730 0 0 {name=p11 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=51.5u l=51.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=RFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=RFIP}
T {4 pF coupling, pole far below LO} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=51.5u l=51.5u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=RFN}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=RFIN}
T {4 pF coupling, pole far below LO} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=RFIP}
T {20 k bias, no DC current} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=VCM}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=RFIN}
T {20 k bias, no DC current} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M1 l=0.16u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l9 lab=RFIP}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=LO0}
C {lab_pin.sym} 1300 30 0 0 {name=l11 lab=BIP}
C {lab_pin.sym} 1300 0 0 0 {name=l12 lab=VSS}
T {L 0.16 least Ron at both slow corners, 30 ohm} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=0.16u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=RFIN}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=LO0}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=BIN}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=VSS}
T {L 0.16 least Ron at both slow corners, 30 ohm} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M3 l=0.16u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l17 lab=RFIP}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=LO180}
C {lab_pin.sym} 1940 30 0 0 {name=l19 lab=BIN}
C {lab_pin.sym} 1940 0 0 0 {name=l20 lab=VSS}
T {L 0.16 least Ron at both slow corners, 30 ohm} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M4 l=0.16u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l21 lab=RFIN}
C {lab_pin.sym} 2220 0 0 0 {name=l22 lab=LO180}
C {lab_pin.sym} 2260 30 0 0 {name=l23 lab=BIP}
C {lab_pin.sym} 2260 0 0 0 {name=l24 lab=VSS}
T {L 0.16 least Ron at both slow corners, 30 ohm} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 l=0.16u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=RFIP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=LO90}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=BQP}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {L 0.16 least Ron at both slow corners, 30 ohm} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M6 l=0.16u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l29 lab=RFIN}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=LO90}
C {lab_pin.sym} 340 290 0 0 {name=l31 lab=BQN}
C {lab_pin.sym} 340 260 0 0 {name=l32 lab=VSS}
T {L 0.16 least Ron at both slow corners, 30 ohm} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M7 l=0.16u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l33 lab=RFIP}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=LO270}
C {lab_pin.sym} 660 290 0 0 {name=l35 lab=BQN}
C {lab_pin.sym} 660 260 0 0 {name=l36 lab=VSS}
T {L 0.16 least Ron at both slow corners, 30 ohm} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=M8 l=0.16u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l37 lab=RFIN}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=LO270}
C {lab_pin.sym} 980 290 0 0 {name=l39 lab=BQP}
C {lab_pin.sym} 980 260 0 0 {name=l40 lab=VSS}
T {L 0.16 least Ron at both slow corners, 30 ohm} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 260 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l41 lab=RFIP}
C {lab_pin.sym} 1280 290 0 0 {name=l42 lab=VSS}
T {RF node wiring to four switches} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 260 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l43 lab=RFIN}
C {lab_pin.sym} 1600 290 0 0 {name=l44 lab=VSS}
T {RF node wiring to four switches} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 260 0 0 {name=C5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1920 230 0 0 {name=l45 lab=BIP}
C {lab_pin.sym} 1920 290 0 0 {name=l46 lab=VSS}
T {baseband route to the TIA} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 260 0 0 {name=C6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2240 230 0 0 {name=l47 lab=BIN}
C {lab_pin.sym} 2240 290 0 0 {name=l48 lab=VSS}
T {baseband route to the TIA} 2280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l49 lab=BQP}
C {lab_pin.sym} 0 550 0 0 {name=l50 lab=VSS}
T {baseband route to the TIA} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 520 0 0 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l51 lab=BQN}
C {lab_pin.sym} 320 550 0 0 {name=l52 lab=VSS}
T {baseband route to the TIA} 360 560 0 0 0.2 0.2 {}
