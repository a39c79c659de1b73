Pixel channel: RANGE written to range 2 and back with no hit
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=1 mask=0 code=8 vth=1.2 ramp=0 write=0

* RANGE WRITE
* The settings hold RANGE low through their 2 kohm. A current step of VDD over
* 2 kohm into the pin raises it to VDD behind the same resistance, with the
* 0.2 ns edge of a register output, at 100 ns and drops it again at 600 ns.
iwrite 0 range pulse(0 {write*vdd/2k} 100n 0.2n 0.2n 500n 1)

.control
set threshold_e = 1000
.endc
.include $ROOT/benches/threshold.ctl
.include $ROOT/benches/risecount.ctl
.control
alterparam rsten = 1
alterparam charge = 0
alterparam write = 1
reset
tran 0.2n 1100n
meas tran base avg v(xchannel.csa_out) from=60n to=95n
meas tran range_on find v(range) at=300n
meas tran range_off find v(range) at=1000n
let rises = rise_count(v(hit) gt $half)
let away = abs(v(xchannel.csa_out) - base)
meas tran step_v max away from=95n to=1100n
let step_e = step_v / $gain_out
echo "RANGE at 300 ns $&range_on V, at 1000 ns $&range_off V, baseline $&base V"
echo "rises = $&rises"
echo "step_e = $&step_e"
.endc
.end
