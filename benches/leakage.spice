Pixel channel: threshold against sensor leakage
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=0 mask=0 code=8 vth=1.2 ramp=0

* The threshold is placed at 1.0 ke- with the bench's 100 pA of leakage, as a
* global VTH tune would. Leakage leaves IN through M_fb's share of I_FB, so the
* baseline rises towards the fixed trip point and the threshold falls.
.control
set threshold_e = 1000
.endc
.include $ROOT/benches/threshold.ctl
.control
alterparam charge = 0
reset
dc vshift -60m 130m 0.5m
meas dc out_trip find v(xchannel.csa_out) when v(hit)=$half rise=1
set out_trip = $&out_trip

dc i.xsensor.ileak 0.1n 1.5n 0.1n
let threshold = ($out_trip - v(xchannel.csa_out)) / $gain_out
let baseline = v(xchannel.csa_out)
let points = length(threshold)
let index = 0
while index < points
  let leakage_na = 0.1 * (index + 1)
  let point_base = baseline[index]
  let point_threshold = threshold[index]
  echo "leakage $&leakage_na nA: baseline $&point_base V, threshold $&point_threshold e-"
  let index = index + 1
end
let threshold_100p = threshold[0]
let threshold_1500p = threshold[points - 1]
let shift_e = threshold_1500p - threshold_100p
echo "threshold_100p_e = $&threshold_100p"
echo "threshold_1500p_e = $&threshold_1500p"
echo "shift_e = $&shift_e"
.endc
.end
