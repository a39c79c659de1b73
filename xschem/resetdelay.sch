v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STARVED INVERTER} 200 -620 0 0 0.4 0.4 {}
T {fast recharge when IN falls} 300 -560 0 0 0.2 0.2 {}
T {off at rest, so no idle current} 300 -440 0 0 0.2 0.2 {}
T {starving mirror of the VBDLY replica, 1.1:1 on a 1 uA reference} 300 -300 0 0 0.2 0.2 {}
T {8.8 um2 of gate so the delay spreads little, sized for 15 ns} 300 -280 0 0 0.2 0.2 {}
T {SCHMITT TRIGGER} 700 -620 0 0 0.4 0.4 {}
T {feedback, snaps FIRE high} 1000 -270 0 0 0.2 0.2 {}
T {latch, pulls SLOW down once FIRE rises} 1000 -370 0 0 0.2 0.2 {}
T {BUFFER} 1200 -880 0 0 0.4 0.4 {}
T {RESET GATE} 1200 -580 0 0 0.4 0.4 {}
T {HOLD} 1200 -80 0 0 0.4 0.4 {}
T {slow node, 16 fF MIM plus wiring and gates, about 22 fF} 400 -480 0 0 0.2 0.2 {}
T {bottom plate on VSS} 400 -370 0 0 0.2 0.2 {}
T {IN goes straight into the gate, so RSTB rises} 1700 -240 0 0 0.2 0.2 {}
T {without waiting for SLOW to recharge.} 1700 -220 0 0 0.2 0.2 {}
T {RSTB wire to the CSA} 1680 -320 0 0 0.2 0.2 {}
T {HOLD = IN and RSTB and EN} 1200 -50 0 0 0.2 0.2 {}
T {wire to the comparator} 1880 70 0 0 0.2 0.2 {}
T {Pull-up and NMOS stack are balanced so the falling trip sits near 0.35 VDD.} 700 -160 0 0 0.2 0.2 {}
T {The trip then scales with VDD, and the cap corner offsets the VDD corner.} 700 -140 0 0 0.2 0.2 {}
T {A PMOS-set trip gave a 40% delay spread over the corners.} 700 -120 0 0 0.2 0.2 {}
T {Buffer FIRE before the gate. Without it the RSTB edge} 1200 -980 0 0 0.2 0.2 {}
T {couples back and lifts FIRE up to 0.4 V above VDD.} 1200 -960 0 0 0.2 0.2 {}
C {ipin.sym} 40 -560 0 0 {name=p1 lab=IN}
C {ipin.sym} 40 -530 0 0 {name=p2 lab=EN}
C {opin.sym} 40 -500 0 0 {name=p3 lab=RSTB}
C {opin.sym} 40 -470 0 0 {name=p4 lab=HOLD}
C {ipin.sym} 40 -440 0 0 {name=p5 lab=VBDLY}
C {iopin.sym} 40 -410 0 0 {name=p6 lab=VDD}
C {iopin.sym} 40 -380 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -520 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -520 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 260 -550 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -520 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -490 0 1 {name=l4 sig_type=std_logic lab=SLOW}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -400 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 260 -430 0 1 {name=l6 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 260 -400 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -370 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -300 0 0 {name=M3 l=4u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -300 0 0 {name=l9 sig_type=std_logic lab=VBDLY}
C {lab_pin.sym} 260 -330 0 1 {name=l10 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 260 -300 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -270 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 440 -420 0 0 {name=C1 model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 440 -450 0 1 {name=l13 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 440 -390 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 540 -420 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 540 -450 0 1 {name=l15 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 540 -390 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -520 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -520 0 0 {name=l17 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 760 -550 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -520 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -490 0 1 {name=l20 sig_type=std_logic lab=FIRE}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -320 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -320 0 0 {name=l25 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 760 -350 0 1 {name=l26 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 760 -320 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -290 0 1 {name=l28 sig_type=std_logic lab=NMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -220 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 0 {name=l29 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 760 -250 0 1 {name=l30 sig_type=std_logic lab=NMID}
C {lab_pin.sym} 760 -220 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -190 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -370 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 0 {name=l33 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 960 -400 0 1 {name=l34 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 960 -370 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -340 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -270 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l37 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 960 -300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -240 0 1 {name=l40 sig_type=std_logic lab=NMID}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -800 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -800 0 0 {name=l41 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1260 -830 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -800 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -770 0 1 {name=l44 sig_type=std_logic lab=FIREB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -700 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -700 0 0 {name=l45 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1260 -730 0 1 {name=l46 sig_type=std_logic lab=FIREB}
C {lab_pin.sym} 1260 -700 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -670 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -800 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -800 0 0 {name=l49 sig_type=std_logic lab=FIREB}
C {lab_pin.sym} 1460 -830 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -800 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -770 0 1 {name=l52 sig_type=std_logic lab=DONE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -700 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -700 0 0 {name=l53 sig_type=std_logic lab=FIREB}
C {lab_pin.sym} 1460 -730 0 1 {name=l54 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1460 -700 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -670 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -520 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -520 0 0 {name=l57 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1260 -550 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -520 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -490 0 1 {name=l60 sig_type=std_logic lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -520 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -520 0 0 {name=l61 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1460 -550 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -520 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -490 0 1 {name=l64 sig_type=std_logic lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -520 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -520 0 0 {name=l65 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1660 -550 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -520 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -490 0 1 {name=l68 sig_type=std_logic lab=RSTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -400 0 0 {name=l69 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1460 -430 0 1 {name=l70 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1460 -400 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -370 0 1 {name=l72 sig_type=std_logic lab=NG1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -300 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -300 0 0 {name=l73 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1460 -330 0 1 {name=l74 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 1460 -300 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -270 0 1 {name=l76 sig_type=std_logic lab=NG2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 0 {name=l77 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1460 -230 0 1 {name=l78 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 1460 -200 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -170 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1640 -350 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1640 -380 0 1 {name=l81 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1640 -320 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 20 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 20 0 0 {name=l83 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1260 -10 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 20 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 50 0 1 {name=l86 sig_type=std_logic lab=HOLDB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 20 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 0 {name=l87 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1460 -10 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 20 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 50 0 1 {name=l90 sig_type=std_logic lab=HOLDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 120 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l91 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1460 90 0 1 {name=l92 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1460 120 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 150 0 1 {name=l94 sig_type=std_logic lab=NH1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 220 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l95 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1460 190 0 1 {name=l96 sig_type=std_logic lab=NH1}
C {lab_pin.sym} 1460 220 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 250 0 1 {name=l98 sig_type=std_logic lab=NH2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 20 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 0 {name=l99 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1660 -10 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 20 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 50 0 1 {name=l102 sig_type=std_logic lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 120 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l103 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1660 90 0 1 {name=l104 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1660 120 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 150 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1840 70 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1840 40 0 1 {name=l107 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1840 100 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {EN keeps HOLD low in every DC solution, where RSTEN is low, so no DC path} 1200 -30 0 0 0.2 0.2 {}
T {leads from TRIP through the hold shift back to the trip point.} 1200 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 20 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 0 {name=l5000 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 -10 0 1 {name=l5001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 50 0 1 {name=l5002 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1060 20 0 1 {name=l5003 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 320 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 0 {name=l5004 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1460 290 0 1 {name=l5005 sig_type=std_logic lab=NH2}
C {lab_pin.sym} 1460 350 0 1 {name=l5006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 320 0 1 {name=l5007 sig_type=std_logic lab=VSS}
T {one PMOS of twice the length instead of a stack, so no mid node floats} 800 -560 0 0 0.2 0.2 {}
T {and is kicked over VDD when SLOW rises} 800 -540 0 0 0.2 0.2 {}
T {third input of the HOLD gate, sized as the other two} 900 80 0 0 0.2 0.2 {}
T {third device of the series stack} 1500 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -520 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -520 0 0 {name=l5000 sig_type=std_logic lab=EN}
C {lab_pin.sym} -180 -550 0 1 {name=l5001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -490 0 1 {name=l5002 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} -180 -520 0 1 {name=l5003 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -400 0 0 {name=l5004 sig_type=std_logic lab=EN}
C {lab_pin.sym} -180 -430 0 1 {name=l5005 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -180 -370 0 1 {name=l5006 sig_type=std_logic lab=SINK}
C {lab_pin.sym} -180 -400 0 1 {name=l5007 sig_type=std_logic lab=VSS}
T {EN gates the input, so with RSTEN low SLOW stays high whatever TRIP does.} -400 -680 0 0 0.2 0.2 {}
T {The Schmitt trigger then never snaps in a DC solution, whose sweeps crossed its fold.} -400 -660 0 0 0.2 0.2 {}
T {sized as M1 and M2} -150 -330 0 0 0.2 0.2 {}
