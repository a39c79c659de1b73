* PIXEL CHANNEL
* The reset delay takes the comparator's unmasked decision (trip), so a
* masked pixel still resets and its input reaches its rest point at power-up.
.subckt channel ELEC HIT TRIM0 TRIM1 TRIM2 TRIM3 RANGE RSTEN MASK VTH
+ VBN VCASN VBP VCASP VBRST VDUMP VBL VFB VBIFB VBSF VBCMP VBDAC VBDLY VBRAISE VDD VSS

* BLOCKS
xcsa ELEC ELEC csa_out RANGE rstb VBN VCASN VBP VCASP VBRST VDUMP VBL VDD VSS csa
xelbias ELEC csa_out VFB VBIFB VDD VSS elbias
xfollower csa_out follower_out VBSF VDD VSS follower
xcomparator follower_out VTH TRIM0 TRIM1 TRIM2 TRIM3 trimb0 trimb1 trimb2 trimb3 holdb raise rangeb parkb decision
+ VBCMP VBDAC VBRAISE VDD VSS comparator
xlogic decision TRIM0 TRIM1 TRIM2 TRIM3 MASK hold RANGE RSTEN HIT trip trimb0 trimb1 trimb2 trimb3 holdb raise rangeb
+ parkb VDD VSS comparator_logic
xresetdelay trip RSTEN rstb hold VBDLY VDD VSS resetdelay

* WIRE LOADS
xwire_elec ELEC VSS cparasitic c=2f
xwire_csa csa_out VSS cparasitic c=4f
xwire_trip trip VSS cparasitic c=2f
xwire_rstb rstb VSS cparasitic c=3f
xwire_hold hold VSS cparasitic c=2f
xwire_hit HIT VSS cparasitic c=4f

* COMPARATOR CORE TO ITS LOGIC
* The logic abuts the core, so the decision wire is the shortest.
xwire_decision decision VSS cparasitic c=0.5f
xwire_trim0 TRIM0 VSS cparasitic c=1f
xwire_trim1 TRIM1 VSS cparasitic c=1f
xwire_trim2 TRIM2 VSS cparasitic c=1f
xwire_trim3 TRIM3 VSS cparasitic c=1f
xwire_trimb0 trimb0 VSS cparasitic c=1f
xwire_trimb1 trimb1 VSS cparasitic c=1f
xwire_trimb2 trimb2 VSS cparasitic c=1f
xwire_trimb3 trimb3 VSS cparasitic c=1f
xwire_holdb holdb VSS cparasitic c=1f
xwire_raise raise VSS cparasitic c=1f
xwire_rangeb rangeb VSS cparasitic c=1f
.ends channel
