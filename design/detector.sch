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
C {ipin.sym} -400 -520 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 -550 0 0 {name=p5 lab=DET_RST}
C {ipin.sym} -400 -580 0 0 {name=p6 lab=DET_INT}
C {ipin.sym} -400 -610 0 0 {name=p7 lab=DET_HOLD}
C {ipin.sym} -400 -640 0 0 {name=p8 lab=DET_PRESET}
C {ipin.sym} -400 -670 0 0 {name=p9 lab=VRNG}
C {opin.sym} -400 -700 0 0 {name=p10 lab=VINT}
C {opin.sym} -400 -730 0 0 {name=p11 lab=VHOLD}
C {iopin.sym} -400 -760 0 0 {name=p12 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIENBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {control inverter, minimum length} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MIENBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
T {control inverter, minimum length} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MIINTBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=INTB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=DET_INT}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VDD}
T {control inverter, minimum length} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MIINTBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=INTB}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=DET_INT}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
T {control inverter, minimum length} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MIHOLDBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=HOLDB}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=DET_HOLD}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VDD}
T {control inverter, minimum length} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MIHOLDBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=HOLDB}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=DET_HOLD}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VSS}
T {control inverter, minimum length} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MIPRESETBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=PRESETB}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=DET_PRESET}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=VDD}
T {control inverter, minimum length} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MIPRESETBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=PRESETB}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=DET_PRESET}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=VSS}
T {control inverter, minimum length} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MB l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=IB}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=VSS}
T {20 uA diode, one fifth of a squarer device} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 0 {name=l37 lab=IB}
C {lab_pin.sym} 300 240 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 340 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 340 240 0 0 {name=l40 lab=VSS}
T {pulls the bias off with EN low} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 240 0 0 {name=RCPU w=1u l=52.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 210 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 640 270 0 0 {name=l42 lab=VCP}
T {14 kohm, PMOS cascode bias at 0.3 VDD} 680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=RCPL w=1u l=22.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l43 lab=VCP}
C {lab_pin.sym} 960 270 0 0 {name=l44 lab=LOFF}
T {6 kohm, 60 uA in the divider} 1000 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MLOFF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 210 0 0 {name=l45 lab=LOFF}
C {lab_pin.sym} 1260 240 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1300 270 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1300 240 0 0 {name=l48 lab=VSS}
T {dividers off with EN low} 1320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 240 0 0 {name=CCP model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=l49 lab=AP}
C {lab_pin.sym} 1600 270 0 0 {name=l50 lab=GP}
T {AC coupling from the preamplifier, 120 fF} 1640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 240 0 0 {name=RGP w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 210 0 0 {name=l51 lab=IB}
C {lab_pin.sym} 1920 270 0 0 {name=l52 lab=GP}
T {5 kohm gate bias, pole near 150 MHz, quick to recover} 1960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 240 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 210 0 0 {name=l53 lab=GP}
C {lab_pin.sym} 2240 270 0 0 {name=l54 lab=VSS}
T {gate wire from the coupling cap} 2280 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=CCN model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l55 lab=AN}
C {lab_pin.sym} 0 510 0 0 {name=l56 lab=GN}
T {AC coupling from the preamplifier, 120 fF} 40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 480 0 0 {name=RGN w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 450 0 0 {name=l57 lab=IB}
C {lab_pin.sym} 320 510 0 0 {name=l58 lab=GN}
T {5 kohm gate bias, pole near 150 MHz, quick to recover} 360 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 480 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 450 0 0 {name=l59 lab=GN}
C {lab_pin.sym} 640 510 0 0 {name=l60 lab=VSS}
T {gate wire from the coupling cap} 680 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MS1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l61 lab=DS}
C {lab_pin.sym} 940 480 0 0 {name=l62 lab=GP}
C {lab_pin.sym} 980 510 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 980 480 0 0 {name=l64 lab=VSS}
T {squarer, about 75 uA near threshold for the largest curvature} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 480 0 0 {name=MS2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 450 0 0 {name=l65 lab=DS}
C {lab_pin.sym} 1260 480 0 0 {name=l66 lab=GN}
C {lab_pin.sym} 1300 510 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1300 480 0 0 {name=l68 lab=VSS}
T {squarer, about 75 uA near threshold for the largest curvature} 1320 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MR1 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l69 lab=DR}
C {lab_pin.sym} 1580 480 0 0 {name=l70 lab=GR}
C {lab_pin.sym} 1620 510 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 480 0 0 {name=l72 lab=VSS}
T {replica of MS1 on GR, separate instance for its own mismatch} 1640 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 480 0 0 {name=MR2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 450 0 0 {name=l73 lab=DR}
C {lab_pin.sym} 1900 480 0 0 {name=l74 lab=GR}
C {lab_pin.sym} 1940 510 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1940 480 0 0 {name=l76 lab=VSS}
T {replica of MS2, separate instance for its own mismatch} 1960 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 480 0 0 {name=MCS l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 450 0 0 {name=l77 lab=XS}
C {lab_pin.sym} 2220 480 0 0 {name=l78 lab=VCN}
C {lab_pin.sym} 2260 510 0 0 {name=l79 lab=DS}
C {lab_pin.sym} 2260 480 0 0 {name=l80 lab=VSS}
T {signal cascode, ten 2 um fingers like the replica cascodes} 2280 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPD l=0.5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l81 lab=PA}
C {lab_pin.sym} -20 720 0 0 {name=l82 lab=XS}
C {lab_pin.sym} 20 690 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 20 720 0 0 {name=l84 lab=VDD}
T {mirror input, ten 4 um units} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 720 0 0 {name=MPDC l=0.35u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l85 lab=XS}
C {lab_pin.sym} 300 720 0 0 {name=l86 lab=VCP}
C {lab_pin.sym} 340 690 0 0 {name=l87 lab=PA}
C {lab_pin.sym} 340 720 0 0 {name=l88 lab=VDD}
T {input cascode, long against drain pull} 360 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=MPO l=0.5u w=35.85u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l89 lab=PB}
C {lab_pin.sym} 620 720 0 0 {name=l90 lab=XS}
C {lab_pin.sym} 660 690 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 660 720 0 0 {name=l92 lab=VDD}
T {nine units into the replica drain} 680 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MPOC l=0.35u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l93 lab=DR}
C {lab_pin.sym} 940 720 0 0 {name=l94 lab=VCP}
C {lab_pin.sym} 980 690 0 0 {name=l95 lab=PB}
C {lab_pin.sym} 980 720 0 0 {name=l96 lab=VDD}
T {cascode into the replica drain, long against drain pull} 1000 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 720 0 0 {name=MPT1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l97 lab=PT}
C {lab_pin.sym} 1260 720 0 0 {name=l98 lab=XS}
C {lab_pin.sym} 1300 690 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1300 720 0 0 {name=l100 lab=VDD}
T {one unit, the steered tenth} 1320 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=MPCI l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l101 lab=RAW}
C {lab_pin.sym} 1580 720 0 0 {name=l102 lab=GPINT}
C {lab_pin.sym} 1620 690 0 0 {name=l103 lab=PT}
C {lab_pin.sym} 1620 720 0 0 {name=l104 lab=VDD}
T {steered cascode to C_INT} 1640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 720 0 0 {name=MPCD l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l105 lab=DUMP}
C {lab_pin.sym} 1900 720 0 0 {name=l106 lab=GPDUMP}
C {lab_pin.sym} 1940 690 0 0 {name=l107 lab=PT}
C {lab_pin.sym} 1940 720 0 0 {name=l108 lab=VDD}
T {steered cascode to the dump} 1960 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 720 0 0 {name=MCRI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 690 0 0 {name=l109 lab=RAW}
C {lab_pin.sym} 2220 720 0 0 {name=l110 lab=GNINT}
C {lab_pin.sym} 2260 750 0 0 {name=l111 lab=DR}
C {lab_pin.sym} 2260 720 0 0 {name=l112 lab=VSS}
T {replica cascode to C_INT, one finger of MCS} 2280 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MCRD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l113 lab=DUMP}
C {lab_pin.sym} -20 960 0 0 {name=l114 lab=GNDUMP}
C {lab_pin.sym} 20 990 0 0 {name=l115 lab=DR}
C {lab_pin.sym} 20 960 0 0 {name=l116 lab=VSS}
T {replica cascode to the dump, one finger of MCS} 40 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 960 0 0 {name=MXSOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 0 {name=l117 lab=XS}
C {lab_pin.sym} 300 960 0 0 {name=l118 lab=EN}
C {lab_pin.sym} 340 930 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 340 960 0 0 {name=l120 lab=VDD}
T {mirror off with EN low} 360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 960 0 0 {name=CWDS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 930 0 0 {name=l121 lab=DS}
C {lab_pin.sym} 640 990 0 0 {name=l122 lab=VSS}
T {squarer drain wiring} 680 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 960 0 0 {name=CWDR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 930 0 0 {name=l123 lab=DR}
C {lab_pin.sym} 960 990 0 0 {name=l124 lab=VSS}
T {replica drain wiring} 1000 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 960 0 0 {name=MGNIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l125 lab=GNINT}
C {lab_pin.sym} 1260 960 0 0 {name=l126 lab=DET_INT}
C {lab_pin.sym} 1300 990 0 0 {name=l127 lab=VCN}
C {lab_pin.sym} 1300 960 0 0 {name=l128 lab=VSS}
T {passes the cascode bias while integrating} 1320 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=MGNIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 990 0 0 {name=l129 lab=GNINT}
C {lab_pin.sym} 1580 960 0 0 {name=l130 lab=INTB}
C {lab_pin.sym} 1620 930 0 0 {name=l131 lab=VCN}
C {lab_pin.sym} 1620 960 0 0 {name=l132 lab=VDD}
T {complementary pass, the bias is mid-supply} 1640 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 960 0 0 {name=MGNIOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 930 0 0 {name=l133 lab=GNINT}
C {lab_pin.sym} 1900 960 0 0 {name=l134 lab=INTB}
C {lab_pin.sym} 1940 990 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1940 960 0 0 {name=l136 lab=VSS}
T {turns the cascode off} 1960 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 960 0 0 {name=MGNDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 930 0 0 {name=l137 lab=GNDUMP}
C {lab_pin.sym} 2220 960 0 0 {name=l138 lab=INTB}
C {lab_pin.sym} 2260 990 0 0 {name=l139 lab=VCN}
C {lab_pin.sym} 2260 960 0 0 {name=l140 lab=VSS}
T {passes the cascode bias to the dump side} 2280 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MGNDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l141 lab=GNDUMP}
C {lab_pin.sym} -20 1200 0 0 {name=l142 lab=DET_INT}
C {lab_pin.sym} 20 1170 0 0 {name=l143 lab=VCN}
C {lab_pin.sym} 20 1200 0 0 {name=l144 lab=VDD}
T {complementary pass, the bias is mid-supply} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1200 0 0 {name=MGNDOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l145 lab=GNDUMP}
C {lab_pin.sym} 300 1200 0 0 {name=l146 lab=DET_INT}
C {lab_pin.sym} 340 1230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 340 1200 0 0 {name=l148 lab=VSS}
T {turns the dump cascode off} 360 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1200 0 0 {name=MGPIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l149 lab=GPINT}
C {lab_pin.sym} 620 1200 0 0 {name=l150 lab=DET_INT}
C {lab_pin.sym} 660 1230 0 0 {name=l151 lab=VCP}
C {lab_pin.sym} 660 1200 0 0 {name=l152 lab=VSS}
T {passes the cascode bias while integrating} 680 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MGPIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1230 0 0 {name=l153 lab=GPINT}
C {lab_pin.sym} 940 1200 0 0 {name=l154 lab=DET_INT}
C {lab_pin.sym} 980 1170 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l156 lab=VDD}
T {turns the cascode off} 1000 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=MGPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l157 lab=GPDUMP}
C {lab_pin.sym} 1260 1200 0 0 {name=l158 lab=INTB}
C {lab_pin.sym} 1300 1230 0 0 {name=l159 lab=VCP}
C {lab_pin.sym} 1300 1200 0 0 {name=l160 lab=VSS}
T {passes the cascode bias to the dump side} 1320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MGPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l161 lab=GPDUMP}
C {lab_pin.sym} 1580 1200 0 0 {name=l162 lab=INTB}
C {lab_pin.sym} 1620 1170 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1620 1200 0 0 {name=l164 lab=VDD}
T {turns the dump cascode off} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1200 0 0 {name=RDU w=2u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1170 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1920 1230 0 0 {name=l166 lab=DUMP}
T {4 kohm, dump held near mid-supply} 1960 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 1200 0 0 {name=RDL w=2u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1170 0 0 {name=l167 lab=DUMP}
C {lab_pin.sym} 2240 1230 0 0 {name=l168 lab=LOFF}
T {4 kohm, 2 kohm seen by the steering imbalance} 2280 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RRU w=2u l=45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 0 1470 0 0 {name=l170 lab=VRST}
T {6 kohm, reset level at 0.4 VDD} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1440 0 0 {name=RRL w=2u l=30u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1410 0 0 {name=l171 lab=VRST}
C {lab_pin.sym} 320 1470 0 0 {name=l172 lab=LOFF}
T {4 kohm, own divider so that a reset leaves the bias alone} 360 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1440 0 0 {name=CRST model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1410 0 0 {name=l173 lab=VRST}
C {lab_pin.sym} 640 1470 0 0 {name=l174 lab=VSS}
T {220 fF takes the charge of each reset} 680 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1440 0 0 {name=MPVC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 0 {name=l175 lab=VCN}
C {lab_pin.sym} 940 1440 0 0 {name=l176 lab=PBIAS}
C {lab_pin.sym} 980 1410 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 980 1440 0 0 {name=l178 lab=VDD}
T {20 uA into the cascode bias diode} 1000 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=MNVC l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 0 {name=l179 lab=VCN}
C {lab_pin.sym} 1260 1440 0 0 {name=l180 lab=VCN}
C {lab_pin.sym} 1300 1470 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1300 1440 0 0 {name=l182 lab=VSS}
T {narrow diode, a threshold plus about 0.2 V, tracks the squarer} 1320 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1440 0 0 {name=CVCN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1410 0 0 {name=l183 lab=VCN}
C {lab_pin.sym} 1600 1470 0 0 {name=l184 lab=VSS}
T {NMOS cascode bias decoupling} 1640 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1440 0 0 {name=CVCP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1410 0 0 {name=l185 lab=VCP}
C {lab_pin.sym} 1920 1470 0 0 {name=l186 lab=VSS}
T {PMOS cascode bias decoupling} 1960 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1440 0 0 {name=CDUMP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1410 0 0 {name=l187 lab=DUMP}
C {lab_pin.sym} 2240 1470 0 0 {name=l188 lab=VSS}
T {220 fF takes the steering steps} 2280 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MRST l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l189 lab=RAW}
C {lab_pin.sym} -20 1680 0 0 {name=l190 lab=DET_RST}
C {lab_pin.sym} 20 1710 0 0 {name=l191 lab=VRST}
C {lab_pin.sym} 20 1680 0 0 {name=l192 lab=VSS}
T {reset switch, long and wide to settle within the cycle at slow and cold} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1680 0 0 {name=CWRAW model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1650 0 0 {name=l193 lab=RAW}
C {lab_pin.sym} 320 1710 0 0 {name=l194 lab=VSS}
T {integrator wiring} 360 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=MNT l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1650 0 0 {name=l195 lab=TN}
C {lab_pin.sym} 620 1680 0 0 {name=l196 lab=IB}
C {lab_pin.sym} 660 1710 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 660 1680 0 0 {name=l198 lab=VSS}
T {NMOS pair tail, 150 uA to settle the latch and copy loads} 680 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=MN1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 0 {name=l199 lab=BN1}
C {lab_pin.sym} 940 1680 0 0 {name=l200 lab=RAW}
C {lab_pin.sym} 980 1710 0 0 {name=l201 lab=TN}
C {lab_pin.sym} 980 1680 0 0 {name=l202 lab=VSS}
T {buffer NMOS input, small so that VINT disturbances barely reach C_INT} 1000 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1680 0 0 {name=MN2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 0 {name=l203 lab=VINT}
C {lab_pin.sym} 1260 1680 0 0 {name=l204 lab=VINT}
C {lab_pin.sym} 1300 1710 0 0 {name=l205 lab=TN}
C {lab_pin.sym} 1300 1680 0 0 {name=l206 lab=VSS}
T {buffer NMOS feedback input, matches MN1} 1320 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1680 0 0 {name=MNL1 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1710 0 0 {name=l207 lab=BN1}
C {lab_pin.sym} 1580 1680 0 0 {name=l208 lab=BN1}
C {lab_pin.sym} 1620 1650 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1620 1680 0 0 {name=l210 lab=VDD}
T {NMOS pair load diode} 1640 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1680 0 0 {name=MNL2 l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1710 0 0 {name=l211 lab=VINT}
C {lab_pin.sym} 1900 1680 0 0 {name=l212 lab=BN1}
C {lab_pin.sym} 1940 1650 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1940 1680 0 0 {name=l214 lab=VDD}
T {NMOS pair load output} 1960 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1680 0 0 {name=MPBS l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1650 0 0 {name=l215 lab=PBIAS}
C {lab_pin.sym} 2220 1680 0 0 {name=l216 lab=IB}
C {lab_pin.sym} 2260 1710 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} 2260 1680 0 0 {name=l218 lab=VSS}
T {20 uA for the PMOS tail bias} 2280 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPBD l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l219 lab=PBIAS}
C {lab_pin.sym} -20 1920 0 0 {name=l220 lab=PBIAS}
C {lab_pin.sym} 20 1890 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 20 1920 0 0 {name=l222 lab=VDD}
T {PMOS tail bias diode} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1920 0 0 {name=MPT l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1950 0 0 {name=l223 lab=TP}
C {lab_pin.sym} 300 1920 0 0 {name=l224 lab=PBIAS}
C {lab_pin.sym} 340 1890 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 340 1920 0 0 {name=l226 lab=VDD}
T {PMOS pair tail, 150 uA to settle the latch and copy loads} 360 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1920 0 0 {name=MP1 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1950 0 0 {name=l227 lab=BP1}
C {lab_pin.sym} 620 1920 0 0 {name=l228 lab=RAW}
C {lab_pin.sym} 660 1890 0 0 {name=l229 lab=TP}
C {lab_pin.sym} 660 1920 0 0 {name=l230 lab=VDD}
T {buffer PMOS input, small so that VINT disturbances barely reach C_INT} 680 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1920 0 0 {name=MP2 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1950 0 0 {name=l231 lab=VINT}
C {lab_pin.sym} 940 1920 0 0 {name=l232 lab=VINT}
C {lab_pin.sym} 980 1890 0 0 {name=l233 lab=TP}
C {lab_pin.sym} 980 1920 0 0 {name=l234 lab=VDD}
T {buffer PMOS feedback input, matches MP1} 1000 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1920 0 0 {name=MPL1 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1890 0 0 {name=l235 lab=BP1}
C {lab_pin.sym} 1260 1920 0 0 {name=l236 lab=BP1}
C {lab_pin.sym} 1300 1950 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 1300 1920 0 0 {name=l238 lab=VSS}
T {PMOS pair load diode} 1320 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1920 0 0 {name=MPL2 l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1890 0 0 {name=l239 lab=VINT}
C {lab_pin.sym} 1580 1920 0 0 {name=l240 lab=BP1}
C {lab_pin.sym} 1620 1950 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 1620 1920 0 0 {name=l242 lab=VSS}
T {PMOS pair load output} 1640 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 1920 0 0 {name=CWVINT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 1890 0 0 {name=l243 lab=VINT}
C {lab_pin.sym} 1920 1950 0 0 {name=l244 lab=VSS}
T {buffer output to the latch} 1960 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1920 0 0 {name=MHN l=0.35u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1890 0 0 {name=l245 lab=VINT}
C {lab_pin.sym} 2220 1920 0 0 {name=l246 lab=HOLDD}
C {lab_pin.sym} 2260 1950 0 0 {name=l247 lab=VHOLD}
C {lab_pin.sym} 2260 1920 0 0 {name=l248 lab=VSS}
T {copy switch NMOS half, long for a low threshold at slow and cold} 2280 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MHD l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l249 lab=VHOLD}
C {lab_pin.sym} -20 2160 0 0 {name=l250 lab=HOLDDB}
C {lab_pin.sym} 20 2190 0 0 {name=l251 lab=VHOLD}
C {lab_pin.sym} 20 2160 0 0 {name=l252 lab=VSS}
T {NMOS dummy, half of MHN, turns on last} 40 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2160 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2130 0 0 {name=l253 lab=VRNG}
C {lab_pin.sym} 300 2160 0 0 {name=l254 lab=DET_PRESET}
C {lab_pin.sym} 340 2190 0 0 {name=l255 lab=VHOLD}
C {lab_pin.sym} 340 2160 0 0 {name=l256 lab=VSS}
T {preset switch, settles C_HOLD in the cycle} 360 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2160 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2190 0 0 {name=l257 lab=VRNG}
C {lab_pin.sym} 620 2160 0 0 {name=l258 lab=PRESETB}
C {lab_pin.sym} 660 2130 0 0 {name=l259 lab=VHOLD}
C {lab_pin.sym} 660 2160 0 0 {name=l260 lab=VDD}
T {preset switch, PMOS carries the high VRNG} 680 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2160 0 0 {name=CHOLD model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 960 2130 0 0 {name=l261 lab=VHOLD}
C {lab_pin.sym} 960 2190 0 0 {name=l262 lab=VSS}
T {about 220 fF against the switch pedestal} 1000 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2160 0 0 {name=CWHOLD model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 0 {name=l263 lab=VHOLD}
C {lab_pin.sym} 1280 2190 0 0 {name=l264 lab=VSS}
T {hold wiring} 1320 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPA l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l1001 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l1002 lab=PBIAS}
C {lab_pin.sym} 20 2430 0 0 {name=l1003 lab=VBA}
C {lab_pin.sym} 20 2400 0 0 {name=l1004 lab=VDD}
T {twice the PMOS tail bias diode, 40 uA} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2400 0 0 {name=MBA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 0 {name=l1005 lab=VBA}
C {lab_pin.sym} 300 2400 0 0 {name=l1006 lab=VBA}
C {lab_pin.sym} 340 2430 0 0 {name=l1007 lab=VSS}
C {lab_pin.sym} 340 2400 0 0 {name=l1008 lab=VSS}
T {preamplifier bias diode, a tenth of MAP} 360 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2400 0 0 {name=CIAP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 640 2370 0 0 {name=l1009 lab=INP}
C {lab_pin.sym} 640 2430 0 0 {name=l1010 lab=GAP}
T {150 fF, keeps the LNTA load near 40 fF} 680 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2400 0 0 {name=RIAP w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2370 0 0 {name=l1011 lab=VBA}
C {lab_pin.sym} 960 2430 0 0 {name=l1012 lab=GAP}
T {5 kohm gate bias} 1000 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=MAP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l1013 lab=AP}
C {lab_pin.sym} 1260 2400 0 0 {name=l1014 lab=GAP}
C {lab_pin.sym} 1300 2430 0 0 {name=l1015 lab=VSS}
C {lab_pin.sym} 1300 2400 0 0 {name=l1016 lab=VSS}
T {preamplifier, about 0.5 mA for 3 GHz bandwidth} 1320 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=RLP w=4u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l1017 lab=VDD}
C {lab_pin.sym} 1600 2430 0 0 {name=l1018 lab=AP}
T {1.2 kohm load, gain near 2.5 at 3 GHz} 1640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 2400 0 0 {name=CWAP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 2370 0 0 {name=l1019 lab=AP}
C {lab_pin.sym} 1920 2430 0 0 {name=l1020 lab=VSS}
T {preamplifier drain wiring} 1960 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 2400 0 0 {name=CWGAP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 2370 0 0 {name=l1021 lab=GAP}
C {lab_pin.sym} 2240 2430 0 0 {name=l1022 lab=VSS}
T {gate wire from the input cap} 2280 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2640 0 0 {name=CIAN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 640 2610 0 0 {name=l1023 lab=INN}
C {lab_pin.sym} 640 2670 0 0 {name=l1024 lab=GAN}
T {150 fF, keeps the LNTA load near 40 fF} 680 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2640 0 0 {name=RIAN w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2610 0 0 {name=l1025 lab=VBA}
C {lab_pin.sym} 960 2670 0 0 {name=l1026 lab=GAN}
T {5 kohm gate bias} 1000 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2640 0 0 {name=MAN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 0 {name=l1027 lab=AN}
C {lab_pin.sym} 1260 2640 0 0 {name=l1028 lab=GAN}
C {lab_pin.sym} 1300 2670 0 0 {name=l1029 lab=VSS}
C {lab_pin.sym} 1300 2640 0 0 {name=l1030 lab=VSS}
T {preamplifier, about 0.5 mA for 3 GHz bandwidth} 1320 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2640 0 0 {name=RLN w=4u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2610 0 0 {name=l1031 lab=VDD}
C {lab_pin.sym} 1600 2670 0 0 {name=l1032 lab=AN}
T {1.2 kohm load, gain near 2.5 at 3 GHz} 1640 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 2640 0 0 {name=CWAN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 2610 0 0 {name=l1033 lab=AN}
C {lab_pin.sym} 1920 2670 0 0 {name=l1034 lab=VSS}
T {preamplifier drain wiring} 1960 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 2640 0 0 {name=CWGAN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 2610 0 0 {name=l1035 lab=GAN}
C {lab_pin.sym} 2240 2670 0 0 {name=l1036 lab=VSS}
T {gate wire from the input cap} 2280 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MHP l=0.35u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 0 {name=l2001 lab=VINT}
C {lab_pin.sym} -20 2880 0 0 {name=l2002 lab=HOLDB}
C {lab_pin.sym} 20 2910 0 0 {name=l2003 lab=VHOLD}
C {lab_pin.sym} 20 2880 0 0 {name=l2004 lab=VDD}
T {copy switch PMOS half, carries levels above mid-supply at slow and cold} 40 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2880 0 0 {name=MHPD l=0.35u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2850 0 0 {name=l2005 lab=VHOLD}
C {lab_pin.sym} 300 2880 0 0 {name=l2006 lab=HOLDD}
C {lab_pin.sym} 340 2910 0 0 {name=l2007 lab=VHOLD}
C {lab_pin.sym} 340 2880 0 0 {name=l2008 lab=VDD}
T {PMOS dummy, half of MHP, turns on as MHN turns off} 360 2920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MIHOLDDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l3001 lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=l3002 lab=HOLDB}
C {lab_pin.sym} 20 3150 0 0 {name=l3003 lab=HOLDD}
C {lab_pin.sym} 20 3120 0 0 {name=l3004 lab=VDD}
T {copy phase chain, minimum length} 40 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3120 0 0 {name=MIHOLDDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3090 0 0 {name=l3005 lab=HOLDD}
C {lab_pin.sym} 300 3120 0 0 {name=l3006 lab=HOLDB}
C {lab_pin.sym} 340 3150 0 0 {name=l3007 lab=VSS}
C {lab_pin.sym} 340 3120 0 0 {name=l3008 lab=VSS}
T {copy phase chain, minimum length} 360 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3120 0 0 {name=MIHOLDDBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3090 0 0 {name=l3009 lab=VDD}
C {lab_pin.sym} 620 3120 0 0 {name=l3010 lab=HOLDD}
C {lab_pin.sym} 660 3150 0 0 {name=l3011 lab=HOLDDB}
C {lab_pin.sym} 660 3120 0 0 {name=l3012 lab=VDD}
T {copy phase chain, minimum length} 680 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3120 0 0 {name=MIHOLDDBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 0 {name=l3013 lab=HOLDDB}
C {lab_pin.sym} 940 3120 0 0 {name=l3014 lab=HOLDD}
C {lab_pin.sym} 980 3150 0 0 {name=l3015 lab=VSS}
C {lab_pin.sym} 980 3120 0 0 {name=l3016 lab=VSS}
T {copy phase chain, minimum length} 1000 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 3120 0 0 {name=CVINT model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 0 {name=l3101 lab=VINT}
C {lab_pin.sym} 1280 3150 0 0 {name=l3102 lab=VSS}
T {matches C_HOLD, so the latch kicks both inputs alike} 1320 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 3400 0 0 {name=CCRP model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 3370 0 0 {name=l3201 lab=AP}
C {lab_pin.sym} 1280 3430 0 0 {name=l3202 lab=GR}
T {as CCP, the replica gates follow the input common mode so only the difference is squared} 1320 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3400 0 0 {name=CCRN model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3370 0 0 {name=l3203 lab=AN}
C {lab_pin.sym} 1600 3430 0 0 {name=l3204 lab=GR}
T {as CCN} 1640 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 3400 0 0 {name=RGR w=1u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 3370 0 0 {name=l3205 lab=IB}
C {lab_pin.sym} 1920 3430 0 0 {name=l3206 lab=GR}
T {half of RGP, feeds two gates and two caps with the same time constant} 1960 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 3400 0 0 {name=CWR model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2240 3370 0 0 {name=l3207 lab=GR}
C {lab_pin.sym} 2240 3430 0 0 {name=l3208 lab=VSS}
T {replica gate route} 2280 3440 0 0 0.2 0.2 {}
