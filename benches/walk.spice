Pixel channel: time walk from 2 to 10 ke- at a 1.0 ke- threshold
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=1 mask=0 code=8 vth=1.2 ramp=0

.control
set threshold_e = 1000
.endc
.include $ROOT/benches/threshold.ctl
.control
alterparam rsten = 1
alterparam charge = 2000
reset
tran 0.02n 80n
meas tran small_rise when v(hit)=$half rise=1
set small_rise = $&small_rise

alterparam charge = 10000
reset
tran 0.02n 80n
meas tran large_rise when v(hit)=$half rise=1
let walk_ns = ($small_rise - large_rise) * 1e9
echo "walk_ns = $&walk_ns"
.endc
.end
