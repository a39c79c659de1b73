Pixel channel: CSA gain for 5 ke- hits in both ranges
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=5000 range=0 rsten=0 mask=0 code=8 vth=1.2 ramp=0

* The reset is off, so the peak is the CSA's alone.
.control
tran 0.05n 50n
meas tran base_r1 avg v(xchannel.csa_out) from=14n to=19n
meas tran peak_r1 max v(xchannel.csa_out) from=20n to=50n
let r1_uv_per_e = (peak_r1 - base_r1) / 5000 * 1e6
echo "r1_uv_per_e = $&r1_uv_per_e"
set r1 = $&r1_uv_per_e

alterparam range = 1
reset
tran 0.05n 50n
meas tran base_r2 avg v(xchannel.csa_out) from=14n to=19n
meas tran peak_r2 max v(xchannel.csa_out) from=20n to=50n
let r2_over_r1 = (peak_r2 - base_r2) / 5000 * 1e6 / $r1
echo "r2_over_r1 = $&r2_over_r1"
.endc
.end
