* cells for the mismatch test: the pair is split in two fingers as the extractor does
.subckt comparator INP INN X VBDAC VDD VSS
X8 src1 INP d1 VSS sg13_lv_nmos w=2u l=1u
X9 src1 INP d1 VSS sg13_lv_nmos w=2u l=1u
X20 src2 INN d2 VSS sg13_lv_nmos w=4u l=1u
XM4 D1 D1 VDD VDD sg13_lv_pmos w=4u l=1u ng=2 m=1
XM5 D2 D2 VDD VDD sg13_lv_pmos w=4u l=1u ng=2 m=1
XMU1 DAC0 VBDAC VDD VDD sg13_lv_pmos w=1u l=4u m=1
XMU2 DAC1 VBDAC VDD VDD sg13_lv_pmos w=1u l=4u m=2
XMH1 HSRC VBDAC VDD VDD sg13_lv_pmos w=1u l=1u m=1
.ends
.subckt elbias IN OUT VFB VBIFB VDD VSS
XM1 IN VBIFB VDD VDD sg13_lv_pmos w=1u l=4u
XM2 IN VFB OUT VSS sg13_lv_nmos w=1u
+ l=4u
.ends
.subckt follower IN OUT VBSF VDD VSS
XM1 OUT VBSF VDD VDD sg13_lv_pmos w=4u l=2u
XM2 VSS IN OUT OUT sg13_lv_pmos w=16u l=1u ng=4 m=1
.ends
