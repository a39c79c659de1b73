Pixel channel: supply power at rest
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
reset
tran 1n 2u
meas tran supply_current avg i(vdd) from=1u to=2u
let channel_uw = -supply_current * v(vdd)[0] * 1e6
echo "channel_uw = $&channel_uw"

* HOT PIXEL
* A pixel whose threshold lies 2 ke- under its baseline is written masked with
* RSTEN low. Its comparator then stays high for good and must not draw more
* than a pixel at rest.
let vth_under = $vth - 3000 * $gain_follower
alterparam vth = $&vth_under
alterparam mask = 1
alterparam rsten = 0
reset
tran 1n 2u
meas tran masked_current avg i(vdd) from=1u to=2u
meas tran masked_hit max v(hit) from=1u to=2u
let masked_uw = -masked_current * v(vdd)[0] * 1e6
echo "masked_uw = $&masked_uw"
.endc
.end
