Pixel channel: threshold at a fixed VTH from -20 to 70 C
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=0 mask=0 code=8 vth=1.2 ramp=0 calibration=0

* CALIBRATION HIT
* A 5 ke- hit that is switched on once VTH is placed. It is zero in DC, so the
* same circuit serves the gain transient and the trip sweep at each
* temperature, and the temperature changes without a reset.
icalibration elec 0 pulse(0 {calibration*5000*1.602177e-19/1n} 20n 0.3n 0.3n 0.7n 1)

* VTH is placed at 1.0 ke- at the corner's own temperature, as a global
* threshold tune would do once, and then held while the temperature moves.
.control
set threshold_e = 1000
.endc
.include $ROOT/benches/threshold.ctl
.control
alterparam calibration = 1
reset
set lowest = 1e9
set highest = -1e9
foreach temperature -20 27 70
  option temp = $temperature
  tran 0.1n 45n
  meas tran drift_base avg v(xchannel.csa_out) from=14n to=19n
  meas tran drift_peak max v(xchannel.csa_out) from=20n to=45n
  let drift_gain = (drift_peak - drift_base) / 5000
  set drift_base = $&drift_base
  set drift_gain = $&drift_gain
  dc vshift -60m 130m 0.5m
  meas dc drift_trip find v(xchannel.csa_out) when v(hit)=$half rise=1
  let drift_threshold = (drift_trip - $drift_base) / $drift_gain
  echo "at $temperature C: baseline $drift_base V, gain $drift_gain V/e-, threshold $&drift_threshold e-"
  if drift_threshold < $lowest
    set lowest = $&drift_threshold
  end
  if drift_threshold > $highest
    set highest = $&drift_threshold
  end
end
let drift_e = $highest - $lowest
echo "drift_e = $&drift_e"
.endc
.end
