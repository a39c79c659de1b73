* cells for the sensitivity tests: a degenerated pair with a mirror load, a
* second stage with its sink, a dummy and a MOS capacitor
.subckt comparator INP INN TRIMB0 X VBCMP VDD VSS
XM1 D1 INP SRC1 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XM2 D2 INN SRC2 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XR1 SRC1 TAIL VSS rppd w=0.5e-6 l=35e-6 m=1 b=0
XR2 SRC2 TAIL VSS rppd w=0.5e-6 l=35e-6 m=1 b=0
XM3 TAIL VBCMP VSS VSS sg13_lv_nmos w=12u l=2u ng=4 m=1
XM4 D1 D2 VDD VDD sg13_lv_pmos w=6u l=0.75u
XM5 D2 D2 VDD VDD sg13_lv_pmos w=6u
+ l=0.75u
XM6 X D1 VDD VDD sg13_lv_pmos w=1u l=0.5u m=2
XM9 X VBCMP VSS VSS sg13_lv_nmos w=0.8u l=2u
XMS1 SRC1 TRIMB0 DAC0 VDD sg13_lv_pmos w=1u l=0.3u
XD0 VDD VDD VDD VDD sg13_lv_pmos w=1u l=8u
XMC VDD SRC2 VDD VDD sg13_lv_pmos w=5u l=4u
.ends
.subckt follower IN OUT VBSF VDD VSS
XM1 OUT VBSF VDD VDD sg13_lv_pmos w=4u l=2u
XM2 VSS IN OUT OUT sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XC1 OUT VSS cparasitic C=3f
.ends
