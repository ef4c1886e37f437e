v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -430 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=IREF}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -520 0 0 {name=p4 lab=IBLN}
C {opin.sym} -400 -550 0 0 {name=p5 lab=IBOI}
C {opin.sym} -400 -580 0 0 {name=p6 lab=IBOQ}
C {opin.sym} -400 -610 0 0 {name=p7 lab=IBDET}
C {opin.sym} -400 -640 0 0 {name=p8 lab=VCM}
C {opin.sym} -400 -670 0 0 {name=p9 lab=VMID}
C {opin.sym} -400 -700 0 0 {name=p10 lab=VRNG}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=3u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {reference diode, 10 uA a unit, long for mirror ro} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=2u w=3u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=IBOI}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
T {sinks 50 uA from the I OTA} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=2u w=3u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=IBOQ}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=VSS}
T {sinks 50 uA from the Q OTA} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=2u w=3u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
T {50 uA into the PMOS diode} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=2u w=6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=VDD}
T {PMOS diode, 10 uA a unit} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M6 l=2u w=6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=IBLN}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VDD}
T {sources 50 uA into the LNTA} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M7 l=2u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=IBDET}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=VDD}
T {sources 20 uA into the detector} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 2260 -30 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=VDD}
T {enable inverter, minimum} 2280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 2540 0 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 2580 30 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2580 0 0 0 {name=l36 lab=VSS}
T {enable inverter, minimum} 2600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l37 lab=IREF}
C {lab_pin.sym} 2860 0 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 2900 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2900 0 0 0 {name=l40 lab=VSS}
T {holds the NMOS gate line low when off} 2920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l41 lab=PB}
C {lab_pin.sym} -20 260 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l44 lab=VDD}
T {holds the PMOS gate line high when off} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M12 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l45 lab=LADDER0}
C {lab_pin.sym} 300 260 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 340 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 340 260 0 0 {name=l48 lab=VSS}
T {ladder switch, Ron near 1 % of a segment} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R1 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l49 lab=LADDER1}
C {lab_pin.sym} 640 290 0 0 {name=l50 lab=LADDER0}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R2 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l51 lab=LADDER2}
C {lab_pin.sym} 960 290 0 0 {name=l52 lab=LADDER1}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 260 0 0 {name=R3 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 230 0 0 {name=l53 lab=LADDER3}
C {lab_pin.sym} 1280 290 0 0 {name=l54 lab=LADDER2}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 260 0 0 {name=R4 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 230 0 0 {name=l55 lab=LADDER4}
C {lab_pin.sym} 1600 290 0 0 {name=l56 lab=LADDER3}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 260 0 0 {name=R5 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 230 0 0 {name=l57 lab=LADDER5}
C {lab_pin.sym} 1920 290 0 0 {name=l58 lab=LADDER4}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1960 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 260 0 0 {name=R6 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 230 0 0 {name=l59 lab=LADDER6}
C {lab_pin.sym} 2240 290 0 0 {name=l60 lab=LADDER5}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 2280 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 260 0 0 {name=R7 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 230 0 0 {name=l61 lab=LADDER7}
C {lab_pin.sym} 2560 290 0 0 {name=l62 lab=LADDER6}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 2600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 260 0 0 {name=R8 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 230 0 0 {name=l63 lab=LADDER8}
C {lab_pin.sym} 2880 290 0 0 {name=l64 lab=LADDER7}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 2920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R9 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l65 lab=LADDER9}
C {lab_pin.sym} 0 550 0 0 {name=l66 lab=LADDER8}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=R10 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 0 {name=l67 lab=VCM}
C {lab_pin.sym} 320 550 0 0 {name=l68 lab=LADDER9}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=R11 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=l69 lab=LADDER11}
C {lab_pin.sym} 640 550 0 0 {name=l70 lab=VCM}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 520 0 0 {name=R12 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 490 0 0 {name=l71 lab=LADDER12}
C {lab_pin.sym} 960 550 0 0 {name=l72 lab=LADDER11}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 520 0 0 {name=R13 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 490 0 0 {name=l73 lab=VRNG}
C {lab_pin.sym} 1280 550 0 0 {name=l74 lab=LADDER12}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=R14 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l75 lab=LADDER14}
C {lab_pin.sym} 1600 550 0 0 {name=l76 lab=VRNG}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 520 0 0 {name=R15 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 490 0 0 {name=l77 lab=VMID}
C {lab_pin.sym} 1920 550 0 0 {name=l78 lab=LADDER14}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 520 0 0 {name=R16 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 490 0 0 {name=l79 lab=LADDER16}
C {lab_pin.sym} 2240 550 0 0 {name=l80 lab=VMID}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 2280 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 520 0 0 {name=R17 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 490 0 0 {name=l81 lab=LADDER17}
C {lab_pin.sym} 2560 550 0 0 {name=l82 lab=LADDER16}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 2600 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 520 0 0 {name=R18 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 490 0 0 {name=l83 lab=LADDER18}
C {lab_pin.sym} 2880 550 0 0 {name=l84 lab=LADDER17}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 2920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R19 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l85 lab=LADDER19}
C {lab_pin.sym} 0 810 0 0 {name=l86 lab=LADDER18}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=R20 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 0 {name=l87 lab=LADDER20}
C {lab_pin.sym} 320 810 0 0 {name=l88 lab=LADDER19}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=R21 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 750 0 0 {name=l89 lab=LADDER21}
C {lab_pin.sym} 640 810 0 0 {name=l90 lab=LADDER20}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 780 0 0 {name=R22 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 750 0 0 {name=l91 lab=LADDER22}
C {lab_pin.sym} 960 810 0 0 {name=l92 lab=LADDER21}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 780 0 0 {name=R23 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 750 0 0 {name=l93 lab=LADDER23}
C {lab_pin.sym} 1280 810 0 0 {name=l94 lab=LADDER22}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 780 0 0 {name=R24 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 750 0 0 {name=l95 lab=LADDER24}
C {lab_pin.sym} 1600 810 0 0 {name=l96 lab=LADDER23}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 780 0 0 {name=R25 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 750 0 0 {name=l97 lab=LADDER25}
C {lab_pin.sym} 1920 810 0 0 {name=l98 lab=LADDER24}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 1960 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 780 0 0 {name=R26 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 750 0 0 {name=l99 lab=LADDER26}
C {lab_pin.sym} 2240 810 0 0 {name=l100 lab=LADDER25}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 2280 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2560 780 0 0 {name=R27 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2560 750 0 0 {name=l101 lab=LADDER27}
C {lab_pin.sym} 2560 810 0 0 {name=l102 lab=LADDER26}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 2600 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 780 0 0 {name=R28 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2880 750 0 0 {name=l103 lab=LADDER28}
C {lab_pin.sym} 2880 810 0 0 {name=l104 lab=LADDER27}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 2920 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R29 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l105 lab=LADDER29}
C {lab_pin.sym} 0 1070 0 0 {name=l106 lab=LADDER28}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1040 0 0 {name=R30 w=1u l=1.28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1010 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 320 1070 0 0 {name=l108 lab=LADDER29}
T {one of 30 equal 400 ohm segments, 100 uA at 1.2 V} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1040 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l109 lab=VCM}
C {lab_pin.sym} 640 1070 0 0 {name=l110 lab=VSS}
T {2 pF decoupling} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1040 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l111 lab=VMID}
C {lab_pin.sym} 960 1070 0 0 {name=l112 lab=VSS}
T {2 pF decoupling} 1000 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1040 0 0 {name=C3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l113 lab=VRNG}
C {lab_pin.sym} 1280 1070 0 0 {name=l114 lab=VSS}
T {2 pF decoupling} 1320 1080 0 0 0.2 0.2 {}
