Pixel channel: small hit with a noise dip after a long HOLD
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.param charge=0 range=0 rsten=0 mask=0 code=8 vth=1.2 ramp=0 enable=0 hit=0 excursion=0 dip=2.5u gap=10n

* LONG DECISION
* A 10 ke- hit arrives at 20 ns with the reset disabled, so the comparator
* stays high for about half a microsecond. RSTEN is written high at 300 ns by a
* current step of VDD over 2 kohm into its pin, and the reset then runs. RSTEN
* low holds HOLD low, so HOLD itself is high only for the delay after 300 ns.
ienable 0 rsten pulse(0 {enable*vdd/2k} 300n 0.2n 0.2n 10u 1)

* SMALL HIT AND NOISE DIP
* A 1.5 ke- hit arrives at 2.5 us. The dip is 400 e-, three times the ENC,
* leaving 3 ns after HIT rises and coming back 10 ns later.
ihit elec 0 pulse(0 {hit*1.602177e-19/1n} 2.5u 0.3n 0.3n 0.7n 1)
iexcursion elec 0 pwl(0 0 {dip} 0 {dip+0.3n} {-excursion*1.602177e-19/1n} {dip+1n} {-excursion*1.602177e-19/1n}
+ {dip+1.3n} 0 {dip+gap} 0 {dip+gap+0.3n} {excursion*1.602177e-19/1n} {dip+gap+1n} {excursion*1.602177e-19/1n} {dip+gap+1.3n} 0)

.control
set threshold_e = 1000
.endc
.include $ROOT/benches/threshold.ctl
.include $ROOT/benches/risecount.ctl
* Both runs step at most 0.5 ns: with 1 ns steps ngspice stopped with a
* time step too small just after the long decision's reset at ss_cold.
.control
alterparam charge = 10000
alterparam enable = 1
alterparam hit = 1500
reset
tran 0.5n 2.7u
meas tran long_fall when v(hit)=$half fall=1
meas tran small_rise when v(hit)=$half rise=2
let long_us = long_fall * 1e6
echo "long decision falls at $&long_us us"
set small_rise = $&small_rise
let dip_at = small_rise + 3n
alterparam dip = $&dip_at
alterparam excursion = 400
reset
tran 0.5n 2.7u 2.4u
let after_hold_rises = rise_count(v(hit) gt $half)
echo "after_hold_rises = $&after_hold_rises"

* HOLD SWITCH GATE
* The hold switch must be fully on while the small hit waits for its reset,
* so its gate (HOLDB) must come down to VSS between HIT's rise and RSTB's fall.
meas tran reset_on when v(xchannel.rstb)=$half fall=1
meas tran gate_low min v(xchannel.holdb) from=$small_rise to=reset_on
echo "hold_gate_v = $&gate_low"
.endc
.end
