Pixel channel: hits of both ranges at every corner
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=1 mask=0 code=8 vth=1.2 ramp=0

.control
set threshold_e = 1000
set charges_r1 = ( 1500 2000 5000 10000 )
set charges_r2 = ( 5000 20000 )
.endc
.include $ROOT/benches/threshold.ctl
.include $ROOT/benches/hitrun.ctl
.control
set vth_placed = $vth

* MASKED PIXEL UNDER ITS BASELINE
* Its threshold sits 1 ke- under the baseline and it is masked with the reset
* enabled, so the reset runs on its own but HIT must stay low. A rise counts
* as a miss.
alterparam mask = 1
alterparam charge = 0
let vth_under = $vth_placed - 2000 * $gain_follower
alterparam vth = $&vth_under
reset
tran 0.05n 200n
let above = v(hit) gt $half
let last = length(above) - 1
let before = last - 1
let rises = mean(above[1,$&last] gt above[0,$&before]) * last
let count = $missed + (rises gt 0)
set missed = $&count
echo "masked pixel under its baseline: HIT rises $&rises"

let nonlinearity_r1 = abs(($peak_r1 - $base_r1) / ($charge_r1 * $gain_r1) - 1) * 100
let nonlinearity_r2 = abs(($peak_r2 - $base_r2) / ($charge_r2 * $gain_r2) - 1) * 100
let nonlinearity_pct = nonlinearity_r1
if nonlinearity_r2 > nonlinearity_r1
  let nonlinearity_pct = nonlinearity_r2
end
let missed = $missed
echo "missed = $&missed"
echo "nonlinearity_pct = $&nonlinearity_pct"
.endc
.end
