Pixel channel: charge sweep of both ranges
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=1 mask=0 code=8 vth=1.2 ramp=0

* The sweep starts at 1 ke-, so the threshold is placed at 600 e- (above four
* times the ENC) to let the smallest hit fire.
.control
set threshold_e = 600
set charges_r1 = ( 1000 2000 3000 4000 5000 6000 7000 8000 9000 10000 )
set charges_r2 = ( 2000 4000 6000 8000 10000 12000 14000 16000 18000 20000 )
.endc
.include $ROOT/benches/threshold.ctl
.include $ROOT/benches/hitrun.ctl
.control
let missed = $missed
echo "missed = $&missed"
.endc
.end
