v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -570 0 0 {name=p2 lab=INN}
C {ipin.sym} 40 -540 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} 40 -510 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} 40 -480 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} 40 -450 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} 40 -420 0 0 {name=p7 lab=TRIMB0}
C {ipin.sym} 40 -390 0 0 {name=p8 lab=TRIMB1}
C {ipin.sym} 40 -360 0 0 {name=p9 lab=TRIMB2}
C {ipin.sym} 40 -330 0 0 {name=p10 lab=TRIMB3}
C {ipin.sym} 40 -300 0 0 {name=p11 lab=HOLDB}
C {ipin.sym} 40 -270 0 0 {name=p12 lab=RAISE}
C {ipin.sym} 40 -240 0 0 {name=p13 lab=RANGEB}
C {ipin.sym} 40 -210 0 0 {name=p20 lab=PARKB}
C {opin.sym} 40 -195 0 0 {name=p14 lab=X}
C {ipin.sym} 40 -180 0 0 {name=p15 lab=VBCMP}
C {ipin.sym} 40 -150 0 0 {name=p16 lab=VBDAC}
C {ipin.sym} 40 -120 0 0 {name=p17 lab=VBRAISE}
C {iopin.sym} 40 -90 0 0 {name=p18 lab=VDD}
C {iopin.sym} 40 -60 0 0 {name=p19 lab=VSS}
T {equal currents at the trip point, so the offset is R times the DAC current difference} 200 -900 0 0 0.2 0.2 {}
T {Mirror load, M5 the diode on the INN side. D1 is the only high-gain node, gain about 15 at the trip point.} 200 -700 0 0 0.2 0.2 {}
T {6u/0.75u: W/L 8 keeps VSG low, and the area is a compromise, because D1 sets the speed. A load offset counts about twice at the input.} 200 -680 0 0 0.2 0.2 {}
T {about 18 kohm each, trim step 2 x 100 nA x R} 560 -290 0 0 0.2 0.2 {}
T {7.8 uA: pair, DAC 1.5 uA and the parked hold current 0.6 uA} 440 -120 0 0 0.2 0.2 {}
T {100 nA units, one instance each for matching} 200 120 0 0 0.2 0.2 {}
T {bit set steers to SRC1 and raises the threshold} 200 470 0 0 0.2 0.2 {}
T {600 nA into SRC2 lowers the trip point by about 12 mV} 2600 120 0 0 0.2 0.2 {}
T {parked in the tail while HOLDB is high} 2850 470 0 0 0.2 0.2 {}
T {INPUT PAIR} 200 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 -430 0 1 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 -370 0 1 {name=l3 sig_type=std_logic lab=SRC1}
C {lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 -430 0 1 {name=l6 sig_type=std_logic lab=D2}
C {lab_pin.sym} 520 -370 0 1 {name=l7 sig_type=std_logic lab=SRC2}
C {lab_pin.sym} 520 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 320 -280 0 0 {name=R1 w=0.5e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -310 0 1 {name=l9 sig_type=std_logic lab=SRC1}
C {lab_pin.sym} 320 -250 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/rppd.sym} 520 -280 0 0 {name=R2 w=0.5e-6 l=35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -310 0 1 {name=l11 sig_type=std_logic lab=SRC2}
C {lab_pin.sym} 520 -250 0 1 {name=l12 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M3 l=2u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l13 sig_type=std_logic lab=VBCMP}
C {lab_pin.sym} 420 -180 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M4 l=0.75u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l17 sig_type=std_logic lab=D2}
C {lab_pin.sym} 320 -630 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -570 0 1 {name=l19 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=M5 l=0.75u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -600 0 0 {name=l21 sig_type=std_logic lab=D2}
C {lab_pin.sym} 520 -630 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -570 0 1 {name=l23 sig_type=std_logic lab=D2}
C {lab_pin.sym} 520 -600 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {SECOND STAGE} 700 -760 0 0 0.4 0.4 {}
T {M6 trips with D1 over D2, which keeps 0.15 V on M1 at ss 1.08 V -20 C and code 15. Its short L keeps the trip level of D1 near the clamp and its gate small.} 700 -700 0 0 0.2 0.2 {}
T {Its offset and that of M9 are divided by the first-stage gain. M6 is small because D1 sets the speed.} 700 -680 0 0 0.2 0.2 {}
T {M9 mirrors 0.52 uA from VBCMP, and draws nothing at rest, when M6 is off.} 700 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M6 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l33 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 -630 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -570 0 1 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M9 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l45 sig_type=std_logic lab=VBCMP}
C {lab_pin.sym} 820 -430 0 1 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 -370 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MASK PARK} 1100 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l6000 sig_type=std_logic lab=PARKB}
C {lab_pin.sym} 1220 -630 0 1 {name=l6001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -570 0 1 {name=l6002 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1220 -600 0 1 {name=l6003 sig_type=std_logic lab=VDD}
T {A masked pixel with RSTEN low holds D1 at VDD, so M6 is off and X rests at VSS whatever the input.} 1100 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=MPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -450 0 0 {name=l6010 sig_type=std_logic lab=PARKB}
C {lab_pin.sym} 1220 -480 0 1 {name=l6011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -420 0 1 {name=l6012 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1220 -450 0 1 {name=l6013 sig_type=std_logic lab=VDD}
T {MPC turns the rest clamp off meanwhile, or MCL would carry several uA from the parked D1.} 1100 -660 0 0 0.2 0.2 {}
T {REST CLAMP} 1500 -760 0 0 0.4 0.4 {}
T {At rest the mirror drives D1 toward VDD, and a small hit then has to pull it back over 0.3 V. MCL holds D1} 1500 -720 0 0 0.2 0.2 {}
T {about 120 mV over its trip level instead. CLAMP sits two load-like VSG under VDD, so the clamp tracks M6 over the corners,} 1500 -700 0 0 0.2 0.2 {}
T {and MCL passes about 10 nA at the trip point, which costs a little of the gain.} 1500 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MCA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -600 0 0 {name=l6200 sig_type=std_logic lab=CLAMPN}
C {lab_pin.sym} 1620 -630 0 1 {name=l6201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -570 0 1 {name=l6202 sig_type=std_logic lab=CLAMPN}
C {lab_pin.sym} 1620 -600 0 1 {name=l6203 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -450 0 0 {name=MCB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -450 0 0 {name=l6210 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1620 -480 0 1 {name=l6211 sig_type=std_logic lab=CLAMPN}
C {lab_pin.sym} 1620 -420 0 1 {name=l6212 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1620 -450 0 1 {name=l6213 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MCN l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l6220 sig_type=std_logic lab=VBCMP}
C {lab_pin.sym} 1620 -330 0 1 {name=l6221 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1620 -270 0 1 {name=l6222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -300 0 1 {name=l6223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -450 0 0 {name=MCL l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1830 -450 0 0 {name=l6230 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1870 -480 0 1 {name=l6231 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1870 -420 0 1 {name=l6232 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 -450 0 1 {name=l6233 sig_type=std_logic lab=VDD}
T {0.26 uA from VBCMP} 1660 -250 0 0 0.2 0.2 {}
T {THRESHOLD DAC} 200 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MU1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l89 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 220 170 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 230 0 1 {name=l91 sig_type=std_logic lab=DAC0}
C {lab_pin.sym} 220 200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 200 0 0 {name=MU2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 200 0 0 {name=l93 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 370 170 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 370 230 0 1 {name=l95 sig_type=std_logic lab=DAC1}
C {lab_pin.sym} 370 200 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MU3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l97 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 520 170 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 230 0 1 {name=l99 sig_type=std_logic lab=DAC1}
C {lab_pin.sym} 520 200 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 200 0 0 {name=MU4 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 630 200 0 0 {name=l101 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 670 170 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 670 230 0 1 {name=l103 sig_type=std_logic lab=DAC2}
C {lab_pin.sym} 670 200 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MU5 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l105 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 820 170 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l107 sig_type=std_logic lab=DAC2}
C {lab_pin.sym} 820 200 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 200 0 0 {name=MU6 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 200 0 0 {name=l109 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 970 170 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 970 230 0 1 {name=l111 sig_type=std_logic lab=DAC2}
C {lab_pin.sym} 970 200 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MU7 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l113 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 1120 170 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 230 0 1 {name=l115 sig_type=std_logic lab=DAC2}
C {lab_pin.sym} 1120 200 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MU8 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 200 0 0 {name=l117 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 1270 170 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 230 0 1 {name=l119 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 1270 200 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MU9 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l121 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 1420 170 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 230 0 1 {name=l123 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 1420 200 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 200 0 0 {name=MU10 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 200 0 0 {name=l125 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 1570 170 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1570 230 0 1 {name=l127 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 1570 200 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MU11 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l129 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 1720 170 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 230 0 1 {name=l131 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 1720 200 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 200 0 0 {name=MU12 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1830 200 0 0 {name=l133 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 1870 170 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 230 0 1 {name=l135 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 1870 200 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MU13 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l137 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 2020 170 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 230 0 1 {name=l139 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 2020 200 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 200 0 0 {name=MU14 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 200 0 0 {name=l141 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 2170 170 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 230 0 1 {name=l143 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 2170 200 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MU15 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 200 0 0 {name=l145 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 2320 170 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 230 0 1 {name=l147 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 2320 200 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MS1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l149 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 220 370 0 1 {name=l150 sig_type=std_logic lab=DAC0}
C {lab_pin.sym} 220 430 0 1 {name=l151 sig_type=std_logic lab=SRC1}
C {lab_pin.sym} 220 400 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 400 0 0 {name=MS2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 400 0 0 {name=l153 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 370 370 0 1 {name=l154 sig_type=std_logic lab=DAC0}
C {lab_pin.sym} 370 430 0 1 {name=l155 sig_type=std_logic lab=SRC2}
C {lab_pin.sym} 370 400 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MS3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l157 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 520 370 0 1 {name=l158 sig_type=std_logic lab=DAC1}
C {lab_pin.sym} 520 430 0 1 {name=l159 sig_type=std_logic lab=SRC1}
C {lab_pin.sym} 520 400 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 400 0 0 {name=MS4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 630 400 0 0 {name=l161 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 670 370 0 1 {name=l162 sig_type=std_logic lab=DAC1}
C {lab_pin.sym} 670 430 0 1 {name=l163 sig_type=std_logic lab=SRC2}
C {lab_pin.sym} 670 400 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MS5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l165 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 820 370 0 1 {name=l166 sig_type=std_logic lab=DAC2}
C {lab_pin.sym} 820 430 0 1 {name=l167 sig_type=std_logic lab=SRC1}
C {lab_pin.sym} 820 400 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 400 0 0 {name=MS6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 400 0 0 {name=l169 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 970 370 0 1 {name=l170 sig_type=std_logic lab=DAC2}
C {lab_pin.sym} 970 430 0 1 {name=l171 sig_type=std_logic lab=SRC2}
C {lab_pin.sym} 970 400 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MS7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l173 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 1120 370 0 1 {name=l174 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 1120 430 0 1 {name=l175 sig_type=std_logic lab=SRC1}
C {lab_pin.sym} 1120 400 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 400 0 0 {name=MS8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 400 0 0 {name=l177 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1270 370 0 1 {name=l178 sig_type=std_logic lab=DAC3}
C {lab_pin.sym} 1270 430 0 1 {name=l179 sig_type=std_logic lab=SRC2}
C {lab_pin.sym} 1270 400 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {HOLD SHIFT} 2600 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MH1 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 200 0 0 {name=l213 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 2720 170 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 230 0 1 {name=l215 sig_type=std_logic lab=HSRC}
C {lab_pin.sym} 2720 200 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 400 0 0 {name=l217 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 2720 370 0 1 {name=l218 sig_type=std_logic lab=HSRC}
C {lab_pin.sym} 2720 430 0 1 {name=l219 sig_type=std_logic lab=SRC2}
C {lab_pin.sym} 2720 400 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 400 0 0 {name=MH5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2830 400 0 0 {name=l221 sig_type=std_logic lab=VBDAC}
C {lab_pin.sym} 2870 370 0 1 {name=l222 sig_type=std_logic lab=HSRC}
C {lab_pin.sym} 2870 430 0 1 {name=l223 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2870 400 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {TRIP POINT RAISE} 2100 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1200 0 0 {name=l1045 sig_type=std_logic lab=RAISE}
C {lab_pin.sym} 2220 1170 0 1 {name=l1046 sig_type=std_logic lab=SRC2}
C {lab_pin.sym} 2220 1230 0 1 {name=l1047 sig_type=std_logic lab=RSINK}
C {lab_pin.sym} 2220 1200 0 1 {name=l1048 sig_type=std_logic lab=VSS}
T {switch} 2260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1350 0 0 {name=MR3 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1350 0 0 {name=l1101 sig_type=std_logic lab=VBRAISE}
C {lab_pin.sym} 2520 1320 0 1 {name=l1102 sig_type=std_logic lab=RSRANGE}
C {lab_pin.sym} 2520 1380 0 1 {name=l1103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1350 0 1 {name=l1104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=MR4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1200 0 0 {name=l1105 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 2520 1170 0 1 {name=l1106 sig_type=std_logic lab=RSINK}
C {lab_pin.sym} 2520 1230 0 1 {name=l1107 sig_type=std_logic lab=RSRANGE}
C {lab_pin.sym} 2520 1200 0 1 {name=l1108 sig_type=std_logic lab=VSS}
T {range switch} 2560 1250 0 0 0.2 0.2 {}
T {switch, gate at logic levels from HOLDB} 2600 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1350 0 0 {name=MR7 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1350 0 0 {name=l5004 sig_type=std_logic lab=VBRAISE}
C {lab_pin.sym} 2320 1320 0 1 {name=l5005 sig_type=std_logic lab=RSINK}
C {lab_pin.sym} 2320 1380 0 1 {name=l5006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1350 0 1 {name=l5007 sig_type=std_logic lab=VSS}
T {While the reset runs a sink on SRC2 raises the trip point by R times its current, so the reset stops early by the charge that flows} 2100 1050 0 0 0.2 0.2 {}
T {after the crossing, which is the comparator's own lag on the ramp and what the CSA still delivers after RSTB rises.} 2100 1070 0 0 0.2 0.2 {}
T {VBRAISE mirrors a reference voltage over a matched rppd, so the raise is a fixed voltage at every corner.} 2100 1090 0 0 0.2 0.2 {}
T {The tail is not boosted. A boost moved the trip point by 9 mV (ss) to 28 mV (ff, wcs passives), because the second stage's} 2100 1110 0 0 0.2 0.2 {}
T {mirror offset grows with its current, and that spread alone moved the 10 ke- landing by 0.7 ke- between the corners.} 2100 1130 0 0 0.2 0.2 {}
T {range-1 sink, 3u/6u, with MR7 the 5u/6u of the bias replica} 2560 1440 0 0 0.2 0.2 {}
T {range-2 sink, 2u/6u: range 2 gets two fifths of the range-1 raise (33 mV of 82 mV), as its reset ramp is about half as steep} 2240 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1350 0 0 {name=MC l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1350 0 0 {name=l5200 sig_type=std_logic lab=SRC2}
C {lab_pin.sym} 2720 1320 0 1 {name=l5201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1380 0 1 {name=l5202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1350 0 1 {name=l5203 sig_type=std_logic lab=VDD}
T {raise onset filter, 5u/4u PMOS as a capacitor, about 240 fF while inverted (VSG 0.6 to 0.9 V)} 2740 1420 0 0 0.2 0.2 {}
T {A MIM has the kit's 55 mohm in series, and ngspice then stopped with a time step too small.} 2740 1440 0 0 0.2 0.2 {}
T {With the degeneration it gives the raise a rise time of a few ns, like the ramp of the reset at the CSA output.} 2100 1150 0 0 0.2 0.2 {}
T {A step raise ended the reset of hits just over threshold after its shortest pulse and left them above it, so they fired twice.} 2100 1170 0 0 0.2 0.2 {}
