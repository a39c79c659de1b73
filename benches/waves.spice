Pixel channel: waveforms and transfer curves for the datasheet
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

* TRIM TRANSFER
* Reset off, as in the trim search, and every code swept on its own.
.control
alterparam charge = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  dc vshift -60m 130m 0.5m
  meas dc out_trip find v(xchannel.csa_out) when v(hit)=$half rise=1
  let threshold = (out_trip - $base_out) / $gain_out
  echo "trim code $code: $&threshold e-"
end
alterparam code = 8
.endc

* CSA OUTPUT WITH THE RESET
* Each range's hits are appended to one file, and a new hit starts where the
* time falls back to zero.
.control
alterparam rsten = 1
set appendwrite
foreach range 0 1
  alterparam range = $range
  foreach charge 1000 2000 5000 10000 20000
    alterparam charge = $charge
    reset
    tran 0.1n 200n
    wrdata csa_r$range v(xchannel.csa_out)
  end
end
unset appendwrite
.endc

* TIME WALK
* VTH stays where it puts range 1 at 1.0 ke-, about 2 ke- in range 2.
.control
foreach range 0 1
  alterparam range = $range
  if $range = 0
    set charges = ( 1500 2000 3000 5000 7000 10000 15000 20000 )
  else
    set charges = ( 3000 4000 5000 7000 10000 15000 20000 )
  end
  foreach charge $charges
    alterparam charge = $charge
    reset
    tran 0.02n 80n
    meas tran rise when v(hit)=$half rise=1
    let delay_ns = rise * 1e9 - 20
    echo "walk range $range charge $charge: $&delay_ns ns"
  end
end
.endc
.end
