v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SOURCE FOLLOWER} 40 -260 0 0 0.4 0.4 {}
T {deep weak inversion: VSG 0.42 V at ss 1.08 V -20 C keeps the comparator pair saturated, and no wider, because its gate loads the CSA output} 260 -60 0 0 0.2 0.2 {}
T {n-well on source, no body effect} 260 -35 0 0 0.2 0.2 {}
T {1.5 uA source, L 2 um for output resistance} 260 -200 0 0 0.2 0.2 {}
T {output wire and pad of the comparator input} 460 -120 0 0 0.2 0.2 {}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=IN}
C {opin.sym} 40 -170 0 0 {name=p2 lab=OUT}
C {ipin.sym} 40 -140 0 0 {name=p3 lab=VBSF}
C {iopin.sym} 40 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} 40 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -200 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -200 0 0 {name=l1 sig_type=std_logic lab=VBSF}
C {lab_pin.sym} 240 -230 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -170 0 1 {name=l4 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -60 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 240 -90 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 -60 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 -30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 -120 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 -150 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 440 -90 0 1 {name=l10 sig_type=std_logic lab=VSS}
