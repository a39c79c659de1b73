Pixel channel: recovery after a 10 ke- range-1 hit
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=10000 range=0 rsten=1 mask=0 code=8 vth=1.2 ramp=0

* FEEDTHROUGH OF THE STEERING SWITCH
* Two idle front ends see RSTB low for 2 ns and 4 ns with no hit. The reset
* current's share doubles and the switches' edge charge does not, so twice the
* first charge less the second is the charge that the edges leave on IN.
xsensor_short elec_short 0 sensor charge=0
xsensor_long elec_long 0 sensor charge=0
xcsa_short elec_short elec_short out_short 0 rstb_short vbn vcasn vbp vcasp vbrst vdump vbl vdd 0 csa
xcsa_long elec_long elec_long out_long 0 rstb_long vbn vcasn vbp vcasp vbrst vdump vbl vdd 0 csa
xelbias_short elec_short out_short vfb vbifb vdd 0 elbias
xelbias_long elec_long out_long vfb vbifb vdd 0 elbias
xfollower_short out_short follower_short vbsf vdd 0 follower
xfollower_long out_long follower_long vbsf vdd 0 follower
vrstb_short drive_short 0 pulse({vdd} 0 30n 0.2n 0.2n 1.8n 1)
vrstb_long drive_long 0 pulse({vdd} 0 30n 0.2n 0.2n 3.8n 1)
rrstb_short drive_short rstb_short 2k
rrstb_long drive_long rstb_long 2k
crstb_short rstb_short 0 3f
crstb_long rstb_long 0 3f

.control
set threshold_e = 1000
.endc
.include $ROOT/benches/threshold.ctl
.control
alterparam rsten = 1
alterparam charge = 10000
reset
tran 0.05n 120n
meas tran hit_rise when v(hit)=$half rise=1
meas tran hit_fall when v(hit)=$half fall=last
meas tran hit_end find v(hit) at=119n
meas tran reset_on when v(xchannel.rstb)=$half fall=1
meas tran out_end find v(xchannel.csa_out) at=80n
meas tran out_landing min v(xchannel.csa_out) from=$&reset_on to=120n

let comparator_low_ns = (hit_fall - 20n) * 1e9
if hit_end > $half
  let comparator_low_ns = 1000
end
let residual_e = abs(out_end - $base_out) / $gain_out
let landing_e = (out_landing - $base_out) / $gain_out
let delay_ns = (reset_on - hit_rise) * 1e9
echo "comparator_low_ns = $&comparator_low_ns"
echo "residual_e = $&residual_e"
echo "landing_e = $&landing_e"
echo "delay_ns = $&delay_ns"

meas tran short_before find v(out_short) at=29n
meas tran short_after find v(out_short) at=35n
meas tran long_before find v(out_long) at=29n
meas tran long_after find v(out_long) at=35n
let feedthrough_e = (2 * (short_before - short_after) - (long_before - long_after)) / $gain_out
echo "feedthrough_e = $&feedthrough_e"
.endc
.end
