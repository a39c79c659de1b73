v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -600 0 0 {name=p1 lab=X}
C {ipin.sym} 40 -570 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} 40 -540 0 0 {name=p3 lab=TRIM1}
C {ipin.sym} 40 -510 0 0 {name=p4 lab=TRIM2}
C {ipin.sym} 40 -480 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} 40 -450 0 0 {name=p6 lab=MASK}
C {ipin.sym} 40 -420 0 0 {name=p7 lab=HOLD}
C {ipin.sym} 40 -390 0 0 {name=p8 lab=RANGE}
C {ipin.sym} 40 -360 0 0 {name=p9 lab=EN}
C {opin.sym} 40 -330 0 0 {name=p10 lab=OUT}
C {opin.sym} 40 -300 0 0 {name=p11 lab=TRIP}
C {opin.sym} 40 -270 0 0 {name=p12 lab=TRIMB0}
C {opin.sym} 40 -240 0 0 {name=p13 lab=TRIMB1}
C {opin.sym} 40 -210 0 0 {name=p14 lab=TRIMB2}
C {opin.sym} 40 -180 0 0 {name=p15 lab=TRIMB3}
C {opin.sym} 40 -150 0 0 {name=p16 lab=HOLDB}
C {opin.sym} 40 -120 0 0 {name=p17 lab=RAISE}
C {opin.sym} 40 -90 0 0 {name=p18 lab=RANGEB}
C {opin.sym} 40 -75 0 0 {name=p21 lab=PARKB}
C {iopin.sym} 40 -60 0 0 {name=p19 lab=VDD}
C {iopin.sym} 40 -30 0 0 {name=p20 lab=VSS}
T {DECISION} 1200 -760 0 0 0.4 0.4 {}
T {0.3u/1.2u: a low switching point, so X has less to swing on a small hit. At ss and 1.08 V both devices sit near threshold there,} 1100 -680 0 0 0.2 0.2 {}
T {and a 0.3u/0.6u pair took up to 3.8 ns to bring Y up on the reset ramp} 1100 -660 0 0 0.2 0.2 {}
T {M12 parks X one VGS above Y after a decision, so X has little to swing on the way back.} 1100 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -600 0 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 -630 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -570 0 1 {name=l51 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 -600 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l54 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 -370 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -250 0 0 {name=l57 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l58 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 -220 0 1 {name=l59 sig_type=std_logic lab=PARK}
C {lab_pin.sym} 1320 -250 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {OUTPUTS} 1500 -760 0 0 0.4 0.4 {}
T {TRIP inverter, 1u/0.6u for the delay input and the RSTB pull-up gate} 1540 -350 0 0 0.2 0.2 {}
T {TRIP unmasked, OUT = NOR(YCOPY, MASK)} 1500 -700 0 0 0.2 0.2 {}
T {Y drives only the TRIP inverter and the park, so it rises fast. HIT and the raise delay take YCOPY, one stage later.} 1500 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -600 0 0 {name=l65 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 -630 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -570 0 1 {name=l67 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1520 -600 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l69 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 -430 0 1 {name=l70 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1520 -370 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -650 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -650 0 0 {name=l73 sig_type=std_logic lab=MASK}
C {lab_pin.sym} 1720 -680 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -620 0 1 {name=l75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1720 -650 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -550 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -550 0 0 {name=l77 sig_type=std_logic lab=YCOPY}
C {lab_pin.sym} 1720 -580 0 1 {name=l78 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1720 -520 0 1 {name=l79 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1720 -550 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l81 sig_type=std_logic lab=YCOPY}
C {lab_pin.sym} 1720 -430 0 1 {name=l82 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1720 -370 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -400 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -400 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 0 {name=l85 sig_type=std_logic lab=MASK}
C {lab_pin.sym} 1920 -430 0 1 {name=l86 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1920 -370 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {TRIM INVERTERS} 200 550 0 0 0.4 0.4 {}
T {minimum size, the trim bits are static} 200 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 650 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 650 0 0 {name=l181 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 220 620 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 680 0 1 {name=l183 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 220 650 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l185 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 220 770 0 1 {name=l186 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 220 830 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 650 0 0 {name=l189 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 420 620 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 680 0 1 {name=l191 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 420 650 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l193 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 420 770 0 1 {name=l194 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 420 830 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=MI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 650 0 0 {name=l197 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 620 620 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 680 0 1 {name=l199 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 620 650 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l201 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 620 770 0 1 {name=l202 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 620 830 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 650 0 0 {name=MI7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 650 0 0 {name=l205 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 820 620 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 680 0 1 {name=l207 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 820 650 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MI8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l209 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 820 770 0 1 {name=l210 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 820 830 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {HOLD SWITCH DRIVE} 1200 550 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 650 0 0 {name=MH3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 650 0 0 {name=l225 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1320 620 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 680 0 1 {name=l227 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1320 650 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 800 0 0 {name=l229 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1320 770 0 1 {name=l230 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1320 830 0 1 {name=l231 sig_type=std_logic lab=HOLDS}
C {lab_pin.sym} 1320 800 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {RAISE ENABLE} 200 1000 0 0 0.4 0.4 {}
T {RAISE = TRIP and EN and not HOLD, which is the time RSTB is low.} 200 1050 0 0 0.2 0.2 {}
T {YCOPY reaches the NOR late through YD, so the short gap before HOLD follows TRIP cannot pulse RAISE.} 200 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MD1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l1001 sig_type=std_logic lab=YCOPY}
C {lab_pin.sym} 320 1170 0 1 {name=l1002 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1230 0 1 {name=l1003 sig_type=std_logic lab=YBP}
C {lab_pin.sym} 320 1200 0 1 {name=l1004 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1350 0 0 {name=MD2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1350 0 0 {name=l1005 sig_type=std_logic lab=YCOPY}
C {lab_pin.sym} 320 1320 0 1 {name=l1006 sig_type=std_logic lab=YB}
C {lab_pin.sym} 320 1380 0 1 {name=l1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1350 0 1 {name=l1008 sig_type=std_logic lab=VSS}
T {slow fall of YB} 360 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MD3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l1009 sig_type=std_logic lab=YB}
C {lab_pin.sym} 520 1170 0 1 {name=l1010 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1230 0 1 {name=l1011 sig_type=std_logic lab=YD}
C {lab_pin.sym} 520 1200 0 1 {name=l1012 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1350 0 0 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1350 0 0 {name=l1013 sig_type=std_logic lab=YB}
C {lab_pin.sym} 520 1320 0 1 {name=l1014 sig_type=std_logic lab=YD}
C {lab_pin.sym} 520 1380 0 1 {name=l1015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1350 0 1 {name=l1016 sig_type=std_logic lab=VSS}
T {slow rise of YD} 560 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1150 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1150 0 0 {name=l1017 sig_type=std_logic lab=YD}
C {lab_pin.sym} 820 1120 0 1 {name=l1018 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1180 0 1 {name=l1019 sig_type=std_logic lab=RAISEP}
C {lab_pin.sym} 820 1150 0 1 {name=l1020 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l1021 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 820 1220 0 1 {name=l1022 sig_type=std_logic lab=RAISEP}
C {lab_pin.sym} 820 1280 0 1 {name=l1023 sig_type=std_logic lab=RAISE}
C {lab_pin.sym} 820 1250 0 1 {name=l1024 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1400 0 0 {name=l1025 sig_type=std_logic lab=YD}
C {lab_pin.sym} 820 1370 0 1 {name=l1026 sig_type=std_logic lab=RAISE}
C {lab_pin.sym} 820 1430 0 1 {name=l1027 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1400 0 1 {name=l1028 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1400 0 0 {name=l1029 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1020 1370 0 1 {name=l1030 sig_type=std_logic lab=RAISE}
C {lab_pin.sym} 1020 1430 0 1 {name=l1031 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l1032 sig_type=std_logic lab=VSS}
T {strong pull-down keeps RAISE low for mid-rail inputs in DC} 860 1450 0 0 0.2 0.2 {}
T {RANGE INVERTER} 1500 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l1109 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1520 1170 0 1 {name=l1110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1230 0 1 {name=l1111 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1520 1200 0 1 {name=l1112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1350 0 0 {name=MR6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1350 0 0 {name=l1113 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1520 1320 0 1 {name=l1114 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1520 1380 0 1 {name=l1115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1350 0 1 {name=l1116 sig_type=std_logic lab=VSS}
T {minimum size} 1560 1400 0 0 0.2 0.2 {}
T {WIRE LOADS} 200 1550 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 200 1700 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1670 0 1 {name=l265 sig_type=std_logic lab=Y}
C {lab_pin.sym} 200 1730 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1700 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1670 0 1 {name=l1049 sig_type=std_logic lab=YB}
C {lab_pin.sym} 300 1730 0 1 {name=l1050 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1700 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1670 0 1 {name=l1051 sig_type=std_logic lab=YD}
C {lab_pin.sym} 400 1730 0 1 {name=l1052 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1700 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 1670 0 1 {name=l1053 sig_type=std_logic lab=RAISE}
C {lab_pin.sym} 500 1730 0 1 {name=l1054 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1700 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1670 0 1 {name=l1119 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 900 1730 0 1 {name=l1120 sig_type=std_logic lab=VSS}
T {ENABLE INVERTER} 1900 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MEN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l5008 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 1170 0 1 {name=l5009 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1230 0 1 {name=l5010 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 1200 0 1 {name=l5011 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1350 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1350 0 0 {name=l5012 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2020 1320 0 1 {name=l5013 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 1380 0 1 {name=l5014 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1350 0 1 {name=l5015 sig_type=std_logic lab=VSS}
T {minimum size, RSTEN is static} 2060 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 950 0 0 {name=MH6 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 950 0 0 {name=l5000 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 920 0 1 {name=l5001 sig_type=std_logic lab=HOLDS}
C {lab_pin.sym} 1320 980 0 1 {name=l5002 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 950 0 1 {name=l5003 sig_type=std_logic lab=VSS}
T {MH6 is a resistor that slows the fall of HOLDB, so the hold switch turns on over about a ns} 1350 1010 0 0 0.2 0.2 {}
T {and its kick on SRC2 stays small. Its gate is static, so no edge couples onto HOLDB.} 1350 1030 0 0 0.2 0.2 {}
T {fast release, the shift ends as the reset starts} 1350 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MPK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l5000 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1320 -130 0 1 {name=l5001 sig_type=std_logic lab=PARK}
C {lab_pin.sym} 1320 -70 0 1 {name=l5002 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 -100 0 1 {name=l5003 sig_type=std_logic lab=VSS}
T {park switch, twice M12 so the park level hardly moves} 1360 -60 0 0 0.2 0.2 {}
T {With RSTEN low the park is open and X goes to a rail after a decision, so a masked pixel under its baseline draws no crowbar current in the inverter.} 1100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1280 0 0 {name=l5000 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 1250 0 1 {name=l5001 sig_type=std_logic lab=YBP}
C {lab_pin.sym} 320 1310 0 1 {name=l5002 sig_type=std_logic lab=YB}
C {lab_pin.sym} 320 1280 0 1 {name=l5003 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1350 0 0 {name=MD6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1350 0 0 {name=l5004 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 1320 0 1 {name=l5005 sig_type=std_logic lab=YB}
C {lab_pin.sym} 120 1380 0 1 {name=l5006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1350 0 1 {name=l5007 sig_type=std_logic lab=VSS}
T {ENB holds YB low and so RAISE low while RSTEN is low. HOLD no longer follows TRIP then,} 200 1090 0 0 0.2 0.2 {}
T {and the fast YCOPY to YD chain stays still in every DC sweep across the trip point.} 200 1110 0 0 0.2 0.2 {}
T {ENB gate, minimum size} 20 1420 0 0 0.2 0.2 {}
T {YCOPY} 2200 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=MY1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -600 0 0 {name=l5100 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 2320 -630 0 1 {name=l5101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -570 0 1 {name=l5102 sig_type=std_logic lab=YCOPY}
C {lab_pin.sym} 2320 -600 0 1 {name=l5103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -400 0 0 {name=MY2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -400 0 0 {name=l5104 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 2320 -430 0 1 {name=l5105 sig_type=std_logic lab=YCOPY}
C {lab_pin.sym} 2320 -370 0 1 {name=l5106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -400 0 1 {name=l5107 sig_type=std_logic lab=VSS}
T {minimum size, off the critical path} 2360 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1670 0 1 {name=l5108 sig_type=std_logic lab=YCOPY}
C {lab_pin.sym} 600 1730 0 1 {name=l5109 sig_type=std_logic lab=VSS}
T {MASK PARK} 2400 1000 0 0 0.4 0.4 {}
T {PARKB = NAND(MASK, ENB): low for a hot pixel, masked with RSTEN low. The core then holds its first stage off,} 2400 1050 0 0 0.2 0.2 {}
T {so the decision rests at VSS for any threshold. With RSTEN high a masked pixel still decides and resets.} 2400 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MPA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1200 0 0 {name=l6100 sig_type=std_logic lab=MASK}
C {lab_pin.sym} 2520 1170 0 1 {name=l6101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1230 0 1 {name=l6102 sig_type=std_logic lab=PARKB}
C {lab_pin.sym} 2520 1200 0 1 {name=l6103 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MPA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1200 0 0 {name=l6110 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2720 1170 0 1 {name=l6111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 1230 0 1 {name=l6112 sig_type=std_logic lab=PARKB}
C {lab_pin.sym} 2720 1200 0 1 {name=l6113 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1350 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1350 0 0 {name=l6120 sig_type=std_logic lab=MASK}
C {lab_pin.sym} 2520 1320 0 1 {name=l6121 sig_type=std_logic lab=PARKB}
C {lab_pin.sym} 2520 1380 0 1 {name=l6122 sig_type=std_logic lab=PARKN}
C {lab_pin.sym} 2520 1350 0 1 {name=l6123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1500 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1500 0 0 {name=l6130 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2520 1470 0 1 {name=l6131 sig_type=std_logic lab=PARKN}
C {lab_pin.sym} 2520 1530 0 1 {name=l6132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1500 0 1 {name=l6133 sig_type=std_logic lab=VSS}
T {minimum size, both inputs are static} 2560 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 1700 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 1670 0 1 {name=l6140 sig_type=std_logic lab=PARKB}
C {lab_pin.sym} 700 1730 0 1 {name=l6141 sig_type=std_logic lab=VSS}
