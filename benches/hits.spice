Pixel channel: hits of both ranges at every corner
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=1 mask=0 code=8 vth=1.2 ramp=0 excursion=0 dip=30n gap=10n

* NOISE EXCURSION
* Transients are noiseless, so a small hit gets a three-sigma noise dip by
* hand: 400 e- (three times 135 e- rms) leave the output at dip and come back
* 10 ns later, twice the time over which the output noise changes, both while
* the hit waits for its reset.
iexcursion elec 0 pwl(0 0 {dip} 0 {dip+0.3n} {-excursion*1.602177e-19/1n} {dip+1n} {-excursion*1.602177e-19/1n}
+ {dip+1.3n} 0 {dip+gap} 0 {dip+gap+0.3n} {excursion*1.602177e-19/1n} {dip+gap+1n} {excursion*1.602177e-19/1n} {dip+gap+1.3n} 0)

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
tran 0.1n 200n
let rises = rise_count(v(hit) gt $half)
let count = $missed + (rises gt 0)
set missed = $&count
echo "masked pixel under its baseline: HIT rises $&rises"

* SMALL HIT WITH A NOISE DIP
* The 1.5 ke- hit at the 1.0 ke- threshold dips under the threshold 3 ns
* after HIT rises, and must still fire exactly once.
alterparam mask = 0
alterparam vth = $vth_placed
alterparam charge = 1500
alterparam excursion = 0
reset
tran 0.1n 100n
meas tran small_rise when v(hit)=$half rise=1
let dip_at = small_rise + 3n
alterparam dip = $&dip_at
alterparam excursion = 400
reset
tran 0.1n 100n
let excursion_rises = rise_count(v(hit) gt $half)
echo "excursion_rises = $&excursion_rises"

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
