Pixel channel: charge at which half of the range-1 hits fire, at a 1.0 ke- threshold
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

* BISECTION
* A hit fires when HIT crosses half of VDD within 60 ns of its arrival. The
* transient is noiseless, so the 50% charge is the charge where firing
* starts. Both ends are run first and must bracket it, and six halvings
* take the 1280 e- bracket to 20 e-. Each run makes a new plot, so a
* measure that finds nothing leaves its name undefined and stops the run
* instead of reusing the last value. Values that outlive a plot are kept as
* shell variables.
.control
alterparam rsten = 1
alterparam range = 0
set low = 600
set high = 1880

alterparam charge = $low
reset
tran 0.1n 80n
meas tran peak max v(hit) from=20n to=80n
let fired = peak gt $half
set fired_low = $&fired
alterparam charge = $high
reset
tran 0.1n 80n
meas tran peak max v(hit) from=20n to=80n
let fired = peak gt $half
set fired_high = $&fired
if $fired_low = 1 or $fired_high = 0
  echo "error: $low e- and $high e- do not bracket the firing charge"
  quit 1
end

repeat 6
  let middle = floor(($low + $high) / 2)
  set middle = $&middle
  alterparam charge = $middle
  reset
  tran 0.1n 80n
  meas tran peak max v(hit) from=20n to=80n
  let fired = peak gt $half
  if fired
    set high = $middle
  else
    set low = $middle
  end
  echo "hit of $middle e-: HIT peaks at $&peak V"
end

let hit_threshold_e = ($low + $high) / 2
let offset_e = hit_threshold_e - $threshold_e
echo "hit_threshold_e = $&hit_threshold_e"
echo "offset_e = $&offset_e"
.endc
.end
