* PIXEL CHANNEL
* The reset delay takes the comparator's unmasked decision (trip), so a
* masked pixel still resets and its input reaches its rest point at power-up.
.subckt channel ELEC HIT TRIM0 TRIM1 TRIM2 TRIM3 RANGE RSTEN MASK VTH
+ VBN VCASN VBP VCASP VBRST VDUMP VBL VFB VBIFB VBSF VBCMP VBDAC VBDLY VDD VSS

* BLOCKS
xcsa ELEC ELEC csa_out RANGE rstb VBN VCASN VBP VCASP VBRST VDUMP VBL VDD VSS csa
xelbias ELEC csa_out VFB VBIFB VDD VSS elbias
xfollower csa_out follower_out VBSF VDD VSS follower
xcomparator follower_out VTH TRIM0 TRIM1 TRIM2 TRIM3 MASK hold RANGE HIT trip VBCMP VBDAC VDD VSS comparator
xresetdelay trip RSTEN rstb hold VBDLY VDD VSS resetdelay

* WIRE LOADS
xwire_elec ELEC VSS cparasitic c=2f
xwire_csa csa_out VSS cparasitic c=4f
xwire_trip trip VSS cparasitic c=2f
xwire_rstb rstb VSS cparasitic c=3f
xwire_hold hold VSS cparasitic c=2f
xwire_hit HIT VSS cparasitic c=4f
.ends channel
