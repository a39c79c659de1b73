Pixel channel: supply power at rest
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
.control
alterparam rsten = 1
reset
tran 1n 2u
meas tran supply_current avg i(vdd) from=1u to=2u
let channel_uw = -supply_current * v(vdd)[0] * 1e6
echo "channel_uw = $&channel_uw"

* VDUMP SINK
* The reset current flows into VDUMP between resets, through the line's 5 kohm
* into the bias replica, so the matrix's VDUMP driver must sink it.
let dump_line = v(vdump) - v(xbias.vdump_r)
meas tran dump_drop avg dump_line from=1u to=2u
let vdump_sink_na = dump_drop / 5k * 1e9
echo "vdump_sink_na = $&vdump_sink_na"

* HOT PIXEL
* A hot pixel is written masked with RSTEN low. Its threshold may lie in its
* noise next to the baseline or far under it, so it runs with the threshold
* 0.5 ke- over the baseline, at it, 0.5 ke- and 2 ke- under it, and must never
* draw more than a pixel at rest.
set vth_placed = $vth
set masked_worst = 0
alterparam mask = 1
alterparam rsten = 0
foreach under 500 1000 1500 3000
  let vth_masked = $vth_placed - $under * $gain_follower
  alterparam vth = $&vth_masked
  reset
  tran 1n 2u
  meas tran masked_current avg i(vdd) from=1u to=2u
  meas tran masked_hit max v(hit) from=1u to=2u
  let masked_uw = -masked_current * v(vdd)[0] * 1e6
  let threshold_e = 1000 - $under
  echo "masked, threshold $&threshold_e e- from the baseline: $&masked_uw uW, HIT at most $&masked_hit V"
  if masked_uw > $masked_worst
    set masked_worst = $&masked_uw
  end
end
let masked_uw = $masked_worst
echo "masked_uw = $&masked_uw"
.endc
.end
