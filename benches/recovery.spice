Pixel channel: recovery after a 10 ke- range-1 hit
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=10000 range=0 rsten=1 mask=0 code=8 vth=1.2 ramp=0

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
.endc
.end
