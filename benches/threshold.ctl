* THRESHOLD PLACEMENT
* Sets vth so that the channel trips at $threshold_e electrons in range 1,
* and leaves gain_out (V/e- at the CSA output), gain_follower, base_out and
* vth as shell variables. The trip point is found as the trim search does it,
* by a DC sweep of the baseline with the reset off, so the comparator's
* own offset and the DAC's half step are included.
.control
alterparam range = 0
alterparam rsten = 0
alterparam mask = 0
alterparam charge = 5000
alterparam vth = 1.2
reset

* calibration hit, comparator out of reach
* Each analysis starts a new plot, so a measure that finds nothing leaves its
* name undefined there, and the echo that reads it stops the run with an
* error instead of reusing an old value.
tran 0.1n 45n
meas tran cal_base_out avg v(xchannel.csa_out) from=14n to=19n
meas tran cal_peak_out max v(xchannel.csa_out) from=20n to=45n
meas tran cal_base_follower avg v(xchannel.follower_out) from=14n to=19n
meas tran cal_peak_follower max v(xchannel.follower_out) from=20n to=45n
echo "calibration hit: $&cal_base_out $&cal_peak_out $&cal_base_follower $&cal_peak_follower"
let cal_gain_out = (cal_peak_out - cal_base_out) / 5000
let cal_gain_follower = (cal_peak_follower - cal_base_follower) / 5000
let cal_vth = cal_base_follower + $threshold_e * cal_gain_follower
let cal_half = v(vdd)[0] / 2
set gain_out = $&cal_gain_out
set gain_follower = $&cal_gain_follower
set base_out = $&cal_base_out
set half = $&cal_half
set vth = $&cal_vth

* two corrections from the DC trip point
* The first sweep is coarse and wide, the second fine around the target, as
* every point near the trip point costs many Newton iterations.
alterparam charge = 0
alterparam vth = $vth
reset
dc vshift -60m 130m 2m
meas dc cal_out_trip find v(xchannel.csa_out) when v(hit)=$half rise=1
meas dc cal_shift_trip when v(hit)=$half rise=1
echo "coarse trip point at the CSA output: $&cal_out_trip V, shift $&cal_shift_trip V"
let cal_threshold = (cal_out_trip - $base_out) / $gain_out
let cal_vth = $vth + ($threshold_e - cal_threshold) * $gain_follower
let cal_centre = cal_shift_trip + ($threshold_e - cal_threshold) * $gain_out
let cal_low = cal_centre - 6m
let cal_high = cal_centre + 6m
set vth = $&cal_vth
set low = $&cal_low
set high = $&cal_high

alterparam vth = $vth
reset
dc vshift $low $high 0.25m
meas dc cal_out_trip find v(xchannel.csa_out) when v(hit)=$half rise=1
echo "fine trip point at the CSA output: $&cal_out_trip V"
let cal_threshold = (cal_out_trip - $base_out) / $gain_out
let cal_vth = $vth + ($threshold_e - cal_threshold) * $gain_follower
set vth = $&cal_vth
alterparam vth = $vth
.endc
