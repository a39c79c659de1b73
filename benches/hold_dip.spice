Pixel channel: small hit with a noise dip right after power-up
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=1 mask=0 code=8 vth=1.2 ramp=0 hit=0 excursion=0 dip=15u gap=10n

* INPUT HELD AT VSS
* Power-up from an electrode at VSS keeps the comparator high, and so HOLD,
* for microseconds, longer than any hit does.
vrelease release 0 pwl(0 {ramp} 1.1u {ramp} 1.2u 0)
shold elec 0 release 0 hold_switch
.model hold_switch sw vt=0.5 ron=1k roff=1e12

* HIT AND NOISE DIP
* The hit arrives at 15 us, once the channel rests. The dip is 400 e-, three
* times the ENC, leaving 3 ns after HIT rises and coming back 10 ns later.
ihit elec 0 pulse(0 {hit*1.602177e-19/1n} 15u 0.3n 0.3n 0.7n 1)
iexcursion elec 0 pwl(0 0 {dip} 0 {dip+0.3n} {-excursion*1.602177e-19/1n} {dip+1n} {-excursion*1.602177e-19/1n}
+ {dip+1.3n} 0 {dip+gap} 0 {dip+gap+0.3n} {excursion*1.602177e-19/1n} {dip+gap+1n} {excursion*1.602177e-19/1n} {dip+gap+1.3n} 0)

.control
set threshold_e = 1000
.endc
.include $ROOT/benches/threshold.ctl
.include $ROOT/benches/risecount.ctl
.control
alterparam rsten = 1
alterparam hit = 1500
alterparam ramp = 1
reset
tran 2n 15.2u 14.9u
meas tran small_rise when v(hit)=$half rise=1
let dip_at = small_rise + 3n
alterparam dip = $&dip_at
alterparam excursion = 400
reset
tran 2n 15.2u 14.9u
let after_startup_rises = rise_count(v(hit) gt $half)
echo "after_startup_rises = $&after_startup_rises"
.endc
.end
