* BENCH BIASES
* Reference currents into diode-connected replicas of the pixel devices. Each
* pin leaves through 5 kohm with a 300 fF bypass, as a bias line does. The
* references follow the supply while it ramps up and are constant above 90% of
* it, so the solver never sits on the kink.
.subckt bias VBN VCASN VBP VCASP VBRST VDUMP VBL VFB VBIFB VBSF VBCMP VBDAC VBDLY VBRAISE VDD VSS

* CSA AND ELECTRODE BIAS
* sink, replica 8u/3u is 1/8 of XM1 (64u/3u), 3 uA for 24 uA
Bbn VDD vbn_r i={3u*min(1, 1.1*v(VDD, VSS)/vdd)}
XMBN vbn_r vbn_r VSS VSS sg13_lv_nmos w=8u l=3u ng=2 m=1
Rbn vbn_r VBN 5k
Cbn VBN VSS 300f

* n cascode, replica equal to XM2 at 3.5 uA, 220 mV under its source sets the fold node
Bcn VDD vcasn_r i={3.5u*min(1, 1.1*v(VDD, VSS)/vdd)}
XMBCN vcasn_r vcasn_r vcasn_s VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
Rcns vcasn_s VSS 62.9k
Rcn vcasn_r VCASN 5k
Ccn VCASN VSS 300f

* p load, replica equal to XM3 at 3.5 uA
Bbp vbp_r VSS i={3.5u*min(1, 1.1*v(VDD, VSS)/vdd)}
XMBP vbp_r vbp_r VDD VDD sg13_lv_pmos w=6u l=2u ng=2 m=1
Rbp vbp_r VBP 5k
Cbp VBP VSS 300f

* p cascode, replica equal to XM4 at 3.5 uA, 150 mV of headroom for the load
Rcps VDD vcasp_s 42.9k
XMBCP vcasp_r vcasp_r vcasp_s VDD sg13_lv_pmos w=2u l=0.25u ng=1 m=1
Bcp vcasp_r VSS i={3.5u*min(1, 1.1*v(VDD, VSS)/vdd)}
Rcp vcasp_r VCASP 5k
Ccp VCASP VSS 300f

* reset source, replica is 10 copies of XM12 at 450 nA for 45 nA
XMBR vbrst_r vbrst_r VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=10
Bbr vbrst_r VSS i={450n*min(1, 1.1*v(VDD, VSS)/vdd)}
Rbr vbrst_r VBRST 5k
Cbr VBRST VSS 300f

* dump level, replica 4u/0.25u is 1/10 of the input device XM0 (40u/0.25u), 2.05 uA for 20.5 uA
XMBD vdump_r vdump_r VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1 m=1
Bbd vdump_r VSS i={2.05u*min(1, 1.1*v(VDD, VSS)/vdd)}
Rbd vdump_r VDUMP 5k
Cbd VDUMP VSS 300f

* feedback source, replica is 10 copies of the elbias PMOS at 30 nA for 3 nA
XMBI vbifb_r vbifb_r VDD VDD sg13_lv_pmos w=0.6u l=8u ng=1 m=10
Bbi vbifb_r VSS i={30n*min(1, 1.1*v(VDD, VSS)/vdd)}
Rbi vbifb_r VBIFB 5k
Cbi VBIFB VSS 300f

* baseline
Bbl vbl_r VSS v={0.38*min(1, 1.1*v(VDD, VSS)/vdd)}
Rbl vbl_r VBL 5k
Cbl VBL VSS 300f

* feedback gate, replica is 10 copies of the elbias NMOS at 30 nA, source on VBL
Bfb VDD vfb_r i={30n*min(1, 1.1*v(VDD, VSS)/vdd)}
XMBF vfb_r vfb_r VBL VSS sg13_lv_nmos w=1u l=8u ng=1 m=10
Rfb vfb_r VFB 5k
Cfb VFB VSS 300f

* follower source, replica equal to its M1 at 1.5 uA
Bbsf vbsf_r VSS i={1.5u*min(1, 1.1*v(VDD, VSS)/vdd)}
XMBSF vbsf_r vbsf_r VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
Rbsf vbsf_r VBSF 5k
Cbsf VBSF VSS 300f

* COMPARATOR BIAS
* VBCMP: 1.3 uA into a 2u/2u replica, so the tail XM3 (12u/2u) sinks 7.8 uA
Bbcmp VDD vbcmp_diode i={1.3u*min(1, 1.1*v(VDD, VSS)/vdd)}
xmbcmp vbcmp_diode vbcmp_diode VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
rbcmp vbcmp_diode VBCMP 5k
cbcmp VBCMP VSS 300f

* VBDAC: 400 nA out of four DAC units in parallel (w=1u l=8u), so one unit carries 100 nA
Bbdac vbdac_diode VSS i={400n*min(1, 1.1*v(VDD, VSS)/vdd)}
xmbdac vbdac_diode vbdac_diode VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=4
rbdac vbdac_diode VBDAC 5k
cbdac VBDAC VDD 300f

* RESETDELAY STARVING BIAS
* 1 uA into a w=2u l=4u replica, the pixel device is w=2.2u, so it sinks 1.1 uA
Bbdly_ref VDD vbdly_ref i={1u*min(1, 1.1*v(VDD, VSS)/vdd)}
XMbdly_ref vbdly_ref vbdly_ref VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
Rbdly vbdly_ref VBDLY 5k
Cbdly VBDLY VSS 300f

* TRIP RAISE
* A periphery generator forces 0.66 V over an rppd of the degeneration's width
* and 8 times its length (280 um), and mirrors that current into a replica of
* the range-1 sinks (5u/6u). Those sinks then carry 0.66 V / 8R, about 4.7 uA
* at tt, and raise the trip point by R times that, 82 mV, at every corner.
* The range-2 sink is two fifths of them. The mirror-loaded comparator lags
* the reset ramp by more than the diode-loaded one did, so its raise is half
* again the earlier 55 mV.
Braise raise_top VSS v={0.66*min(1, 1.1*v(VDD, VSS)/vdd)}
XRraise raise_top raise_sense VSS rppd w=0.5e-6 l=280e-6 m=1 b=0
Vraise_sense raise_sense VSS 0
Fraise VDD vbraise_r Vraise_sense 1
XMBRAISE vbraise_r vbraise_r VSS VSS sg13_lv_nmos w=5u l=6u ng=1 m=1
Rbraise vbraise_r VBRAISE 5k
Cbraise VBRAISE VSS 300f
.ends bias
