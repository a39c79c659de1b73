v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AMPLIFIER} 200 -760 0 0 0.4 0.4 {}
T {3.5 uA load, L 2 um for low noise current} 310 -670 0 0 0.2 0.2 {}
T {small, its drain loads OUT} 310 -550 0 0 0.2 0.2 {}
T {small, its drain loads OUT, L 1 um for output resistance} 310 -430 0 0 0.2 0.2 {}
T {24 uA sink, wide for a low saturation voltage under the 0.22 V fold} 310 -310 0 0 0.2 0.2 {}
T {input 21 uA, 10 um2 gate against flicker, short for weak inversion} 310 -190 0 0 0.2 0.2 {}
T {Gate on VSS, so it needs no bias line.
It holds the drain of M0 still, which keeps most of the gate-drain capacitance of M0 off IN.} 310 -70 0 0 0.2 0.2 {}
T {FEEDBACK} 700 -760 0 0 0.4 0.4 {}
T {range 1, two 2.2 fF units, the smallest MIM that meets the 1.3 um2 area rule} 790 -670 0 0 0.2 0.2 {}
T {range 2 adds three units: with two the range ratio sits near 0.57,
because range 1 loses more of its peak to its slower loop} 790 -550 0 0 0.2 0.2 {}
T {range 2 switch, minimum size} 810 -430 0 0 0.2 0.2 {}
T {holds F2 at VBL in range 1, minimum size.
OUT rests at VBL, so a range write moves no charge onto IN.} 810 -190 0 0 0.2 0.2 {}
T {range inverter, minimum size} 810 -70 0 0 0.2 0.2 {}
T {RESET} 1250 -760 0 0 0.4 0.4 {}
T {45 nA, always on, L 8 um for output resistance and so the ramp spreads little} 1360 -670 0 0 0.2 0.2 {}
T {minimum size, every edge puts its channel charge on IN} 1360 -550 0 0 0.2 0.2 {}
T {minimum size like M13} 1360 -430 0 0 0.2 0.2 {}
T {dummy, returns the charge M13 injects} 1360 -310 0 0 0.2 0.2 {}
T {RSTB inverter, minimum size} 1360 -190 0 0 0.2 0.2 {}
T {RSTI stops a threshold below VDD.
The smaller swing on M14 and M15 halves the charge pumped into IN per cycle.} 1360 50 0 0 0.2 0.2 {}
C {iopin.sym} 40 -700 0 0 {name=p1 lab=IN}
C {ipin.sym} 40 -670 0 0 {name=p2 lab=GATE}
C {opin.sym} 40 -640 0 0 {name=p3 lab=OUT}
C {ipin.sym} 40 -610 0 0 {name=p4 lab=RANGE}
C {ipin.sym} 40 -580 0 0 {name=p5 lab=RSTB}
C {ipin.sym} 40 -550 0 0 {name=p6 lab=VBN}
C {ipin.sym} 40 -520 0 0 {name=p7 lab=VCASN}
C {ipin.sym} 40 -490 0 0 {name=p8 lab=VBP}
C {ipin.sym} 40 -460 0 0 {name=p9 lab=VCASP}
C {ipin.sym} 40 -430 0 0 {name=p10 lab=VBRST}
C {ipin.sym} 40 -400 0 0 {name=p11 lab=VDUMP}
C {ipin.sym} 40 -370 0 0 {name=p12 lab=VBL}
C {iopin.sym} 40 -340 0 0 {name=p13 lab=VDD}
C {iopin.sym} 40 -310 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -660 0 0 {name=M3 l=2u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -660 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 -690 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -660 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -630 0 1 {name=l4 sig_type=std_logic lab=PC}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -540 0 0 {name=M4 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -540 0 0 {name=l5 sig_type=std_logic lab=VCASP}
C {lab_pin.sym} 240 -570 0 1 {name=l6 sig_type=std_logic lab=PC}
C {lab_pin.sym} 240 -540 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -510 0 1 {name=l8 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -420 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -420 0 0 {name=l9 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 240 -450 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 -420 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -390 0 1 {name=l12 sig_type=std_logic lab=FOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -300 0 0 {name=M1 l=3u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -300 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 240 -330 0 1 {name=l14 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 240 -300 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -270 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -180 0 0 {name=M0 l=0.25u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l17 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 240 -210 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -180 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -150 0 1 {name=l20 sig_type=std_logic lab=D0}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=M16 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -60 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -90 0 1 {name=l22 sig_type=std_logic lab=D0}
C {lab_pin.sym} 240 -60 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -30 0 1 {name=l24 sig_type=std_logic lab=FOLD}
C {sg13g2_pr/cap_cmim.sym} 720 -660 0 0 {name=C1 model=cap_cmim w=1.15u l=1.15u m=2 spiceprefix=X}
C {lab_pin.sym} 720 -690 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 720 -630 0 1 {name=l26 sig_type=std_logic lab=IN}
C {sg13g2_pr/cap_cmim.sym} 720 -540 0 0 {name=C2 model=cap_cmim w=1.15u l=1.15u m=3 spiceprefix=X}
C {lab_pin.sym} 720 -570 0 1 {name=l27 sig_type=std_logic lab=F2}
C {lab_pin.sym} 720 -510 0 1 {name=l28 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -420 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -420 0 0 {name=l29 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 740 -450 0 1 {name=l30 sig_type=std_logic lab=F2}
C {lab_pin.sym} 740 -420 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -390 0 1 {name=l32 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -300 0 0 {name=l33 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 740 -330 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 740 -300 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -270 0 1 {name=l36 sig_type=std_logic lab=F2}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -180 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l37 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 740 -210 0 1 {name=l38 sig_type=std_logic lab=F2}
C {lab_pin.sym} 740 -180 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -150 0 1 {name=l40 sig_type=std_logic lab=VBL}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -60 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 0 {name=l41 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 740 -90 0 1 {name=l42 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 740 -60 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -30 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 60 0 0 {name=l45 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 740 30 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 60 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 90 0 1 {name=l48 sig_type=std_logic lab=RANGEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 -660 0 0 {name=M12 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 -660 0 0 {name=l49 sig_type=std_logic lab=VBRST}
C {lab_pin.sym} 1290 -690 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -660 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -630 0 1 {name=l52 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 -540 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 -540 0 0 {name=l53 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1290 -570 0 1 {name=l54 sig_type=std_logic lab=X}
C {lab_pin.sym} 1290 -540 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -510 0 1 {name=l56 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 -420 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 -420 0 0 {name=l57 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1290 -450 0 1 {name=l58 sig_type=std_logic lab=X}
C {lab_pin.sym} 1290 -420 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -390 0 1 {name=l60 sig_type=std_logic lab=VDUMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 -300 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 -300 0 0 {name=l61 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1290 -330 0 1 {name=l62 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1290 -300 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -270 0 1 {name=l64 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 -180 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 -180 0 0 {name=l65 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1290 -210 0 1 {name=l66 sig_type=std_logic lab=RSTI}
C {lab_pin.sym} 1290 -180 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1290 -150 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1270 -60 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 -60 0 0 {name=l69 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1290 -90 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -60 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1290 -30 0 1 {name=l72 sig_type=std_logic lab=RSTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 60 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 60 0 0 {name=l73 sig_type=std_logic lab=RSTP}
C {lab_pin.sym} 1290 30 0 1 {name=l74 sig_type=std_logic lab=RSTP}
C {lab_pin.sym} 1290 60 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1290 90 0 1 {name=l76 sig_type=std_logic lab=RSTI}
