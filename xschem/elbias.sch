v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ELECTRODE BIAS} 200 -760 0 0 0.4 0.4 {}
T {I_FB 3 nA, 0.6u/8u: its gate current noise reaches IN, and its offset moves the baseline} 310 -670 0 0 0.2 0.2 {}
T {M_fb, weak inversion, gate from a replica with its source at VBL, 1u/8u since its offset is the baseline's, a quarter of the untrimmed spread at 0.5u/4u} 310 -550 0 0 0.2 0.2 {}
C {iopin.sym} 40 -700 0 0 {name=p1 lab=IN}
C {iopin.sym} 40 -670 0 0 {name=p2 lab=OUT}
C {ipin.sym} 40 -640 0 0 {name=p3 lab=VFB}
C {ipin.sym} 40 -610 0 0 {name=p4 lab=VBIFB}
C {iopin.sym} 40 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -550 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -660 0 0 {name=M1 l=8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -660 0 0 {name=l1 sig_type=std_logic lab=VBIFB}
C {lab_pin.sym} 240 -690 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -660 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -630 0 1 {name=l4 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -540 0 0 {name=M2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -540 0 0 {name=l5 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 240 -570 0 1 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 240 -540 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -510 0 1 {name=l8 sig_type=std_logic lab=OUT}
