Pixel channel: power-up with the reset configuration
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=1 mask=1 code=8 vth=1.2 ramp=0 start=0

* INPUT HELD AT A RAIL
* The electrode starts at VSS or VDD and is let go once the supply is up.
brail rail 0 v={v(vdd_bias) * start}
vrelease release 0 pwl(0 {ramp} 1.1u {ramp} 1.2u 0)
shold elec rail release 0 hold_switch
.model hold_switch sw vt=0.5 ron=1k roff=1e12

* The supply ramps from zero to the corner's level in 1 us with the
* configuration that the register's reset loads (TRIM 8, range 1, reset
* enabled, masked). The channel rests once its CSA output is within 10 mV of
* the baseline and its comparator is low, both for good.
.control
set threshold_e = 1000
.endc
.include $ROOT/benches/threshold.ctl

* Steps of at most 2 ns: with 5 ns steps ngspice stopped with a time step too
* small on the schematic at tt, as the first reset from VSS ended. The run
* ends 4 us past the row's 20 us, which is enough to see a rest that holds.
.control
set settle_worst = 0
alterparam rsten = 1
alterparam mask = 1
alterparam ramp = 1
foreach rail 0 1
  alterparam start = $rail
  reset
  tran 2n 24u
  let away = (abs(v(xchannel.csa_out) - $base_out) gt 0.01) or (v(xchannel.trip) gt $half)
  meas tran rested when away=0.5 fall=last
  let settle = (rested - 0.9u) * 1e6
  let end = length(away) - 1
  if away[$&end] > 0.5
    let settle = 1000
  end
  echo "IN from rail $rail: rests $&settle us after the supply reaches 90%"
  if $&settle > $settle_worst
    set settle_worst = $&settle
  end
end
let settle_us = $settle_worst
echo "settle_us = $&settle_us"
.endc
.end
