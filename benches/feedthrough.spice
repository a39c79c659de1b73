Pixel front end: charge that the reset steering switch leaves on IN
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.param drive=0 charge=0

* SUPPLIES AND BIASES
vdd vdd 0 {vdd}
xbias vbn vcasn vbp vcasp vbrst vdump vbl vfb vbifb vbsf vbcmp vbdac vbdly vbraise vdd 0 bias

* TWO IDLE FRONT ENDS
* Each is a CSA with its electrode bias and follower, as in the channel. They
* see RSTB low for 2 ns and 4 ns with no hit. The reset current's share doubles
* and the switches' edge charge does not, so twice the first charge less the
* second is the charge that the edges leave on IN.
xsensor_short elec_short 0 sensor charge={charge}
xsensor_long elec_long 0 sensor charge=0
xcsa_short elec_short elec_short out_short 0 rstb_short vbn vcasn vbp vcasp vbrst vdump vbl vdd 0 csa
xcsa_long elec_long elec_long out_long 0 rstb_long vbn vcasn vbp vcasp vbrst vdump vbl vdd 0 csa
xelbias_short elec_short out_short vfb vbifb vdd 0 elbias
xelbias_long elec_long out_long vfb vbifb vdd 0 elbias
xfollower_short out_short follower_short vbsf vdd 0 follower
xfollower_long out_long follower_long vbsf vdd 0 follower
xwire_short out_short 0 cparasitic c=4f
xwire_long out_long 0 cparasitic c=4f

* RSTB DRIVE
* RSTB rests high and reaches each CSA through 2 kohm and its wire, as from
* the reset delay.
vrstb_short drive_short 0 pulse({vdd} {vdd*(1-drive)} 30n 0.2n 0.2n 1.8n 1)
vrstb_long drive_long 0 pulse({vdd} {vdd*(1-drive)} 30n 0.2n 0.2n 3.8n 1)
rrstb_short drive_short rstb_short 2k
rrstb_long drive_long rstb_long 2k
crstb_short rstb_short 0 3f
crstb_long rstb_long 0 3f

* The gain comes from a 5 ke- hit on the first front end, with RSTB idle. The
* outputs are read 16 ns after the long pulse ends, once the loop has settled.
* Both recover toward the baseline with the same time constant of the weak
* feedback, which scales both charges alike.
.control
alterparam charge = 5000
alterparam drive = 0
reset
tran 0.1n 52n
meas tran base avg v(out_short) from=14n to=19n
meas tran peak max v(out_short) from=20n to=50n
let gain_out = (peak - base) / 5000
set gain_out = $&gain_out
echo "gain at the CSA output $gain_out V/e-"

alterparam charge = 0
alterparam drive = 1
reset
tran 0.1n 52n
meas tran short_before find v(out_short) at=29n
meas tran short_after find v(out_short) at=50n
meas tran long_before find v(out_long) at=29n
meas tran long_after find v(out_long) at=50n
let feedthrough_e = (2 * (short_before - short_after) - (long_before - long_after)) / $gain_out
let reset_share_e = (long_before - long_after - short_before + short_after) / $gain_out
echo "reset current's share of the 2 ns pulse: $&reset_share_e e-"
echo "feedthrough_e = $&feedthrough_e"
.endc
.end
