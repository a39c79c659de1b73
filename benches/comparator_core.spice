Comparator core: trip points and decisions at trim codes 0, 8 and 15
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/build/netlist/comparator_logic.spice
.param code=8 vth=0.78 start=0.7 target=0.7

* SUPPLIES AND BIASES
vdd vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
xbias vbn vcasn vbp vcasp vbrst vdump vbl vfb vbifb vbsf vbcmp vbdac vbdly vbraise vdd_bias 0 bias
xsettings trim0 trim1 trim2 trim3 range rsten mask vdd_bias 0 settings code={code} range=0 rsten=0 mask=0

* INPUTS
* INP sees about the follower's output resistance, and the threshold line is
* slow and loaded as in the fixture. HOLD rests low, as resetdelay leaves it,
* and RSTEN is low as in the trim search, so the hold shift, the boost and the
* range-1 raise stay off.
vinp inp_source 0 pwl(0 {start} 20n {start} 21n {target})
rinp inp_source inp 20k
cinp inp 0 4f
vth vth_source 0 dc {vth}
rth vth_source vth 20k
cth vth 0 1p
rhold hold 0 2k
chold hold 0 2f

* CORE, LOGIC AND NEXT STAGE
xcore inp vth trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 holdb boost rangeb parkb decision vbcmp vbdac
+ vbraise vdd 0 comparator
xlogic decision trim0 trim1 trim2 trim3 mask hold range rsten hit trip trimb0 trimb1 trimb2 trimb3 holdb boost rangeb
+ parkb vdd 0 comparator_logic
xhitload hit vdd 0 hitload

* Each code's trip point comes from a DC sweep of INP. The input then starts
* 30 mV under it and steps to 5 mV over or 5 mV under, and HIT must rise or
* stay low within 180 ns. Each analysis starts a new plot, so a measure that
* finds nothing leaves its name undefined there, and reading it stops the run
* with an error instead of reusing the last code's value.
.control
set missed = 0
foreach code 0 8 15
  alterparam code = $code
  reset
  dc vinp 0.66 0.90 0.5m
  let half = v(vdd)[0] / 2
  set half = $&half
  meas dc trip when v(hit)=$half rise=1
  set trip$code = $&trip
  echo "code $code: trip point $&trip V"
  * first-stage gain, D2 less D1 over the input, 0.5 mV either side of the trip point
  if $code = 8
    let below = trip - 0.5m
    let above = trip + 0.5m
    meas dc out_below find v(xcore.d1) at=$&below
    meas dc ref_below find v(xcore.d2) at=$&below
    meas dc out_above find v(xcore.d1) at=$&above
    meas dc ref_above find v(xcore.d2) at=$&above
    let gain = ((ref_above - out_above) - (ref_below - out_below)) / 1m
    set gain = $&gain
  end
  let level = trip - 30m
  alterparam start = $&level
  let level = trip + 5m
  alterparam target = $&level
  let level = trip - 5m
  set level_under = $&level

  reset
  tran 0.1n 200n
  meas tran peak max v(hit) from=21n to=200n
  set peak_over = $&peak
  alterparam target = $level_under
  reset
  tran 0.1n 200n
  meas tran peak max v(hit) from=21n to=200n
  set peak_under = $&peak

  let count = $missed + ($peak_over lt $half) + ($peak_under gt $half)
  set missed = $&count
  echo "code $code: HIT peaks at $peak_over V 5 mV over and $peak_under V 5 mV under"
end

* ORDER OF THE TRIP POINTS
let count = $missed + ($trip8 le $trip0) + ($trip15 le $trip8)
let missed = count
echo "missed = $&missed"
echo "first_stage_gain = $gain"
.endc
.end
