Pixel channel: ENC in range 1 at the follower output, reset off
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=5000 range=0 rsten=0 mask=0 code=8 vth=1.2 ramp=0

* ngspice's devices are silent in a transient, so the ENC is the integrated
* output noise of .noise divided by the peak response to one electron, both
* taken at the follower output.
.control
tran 0.05n 50n
meas tran base_follower avg v(xchannel.follower_out) from=14n to=19n
meas tran peak_follower max v(xchannel.follower_out) from=20n to=50n
let volts_per_e = (peak_follower - base_follower) / 5000
set volts_per_e = $&volts_per_e

alterparam charge = 0
reset
noise v(xchannel.follower_out) iprobe dec 20 10k 1G
setplot noise2
let enc_e = onoise_total / $volts_per_e
echo "enc_e = $&enc_e"
.endc
.end
