* a channel for the sensitivity tests
.subckt channel ELEC HIT TRIM0 VTH VBCMP VBSF VDD VSS
xfollower csa_out follower_out VBSF VDD VSS follower
xcomparator follower_out VTH trimb0 decision
+ VBCMP VDD VSS comparator
xlogic decision TRIM0 HIT trimb0 VDD VSS comparator_logic
xwire_csa csa_out VSS cparasitic c=4f
.ends channel
