* HIT RUNS
* Runs each charge of $charges_r1 and $charges_r2 and adds the missed ones to
* $missed. A hit is missed unless HIT rises exactly once and the CSA output is
* back within 1 ke- of its baseline by 60 ns (range 1) or 100 ns (range 2)
* after the charge arrives at 20 ns. 1 ke- is taken at the hit's own gain.
* Leaves gain_r1, gain_r2 (5 ke- hits) and the peaks of the largest hits.
* Each tran starts a new plot, so a measure that finds nothing is undefined
* there and the echo of the hit stops the run with an error.
.include $ROOT/benches/risecount.ctl
.control
set missed = 0
alterparam rsten = 1

alterparam range = 0
foreach q $charges_r1
  alterparam charge = $q
  reset
  tran 0.1n 85n
  meas tran base avg v(xchannel.csa_out) from=14n to=19n
  meas tran peak max v(xchannel.csa_out) from=20n to=80n
  meas tran settled find v(xchannel.csa_out) at=80n
  let rises = rise_count(v(hit) gt $half)
  let gain = (peak - base) / $q
  let miss = (rises ne 1) or (abs(settled - base) gt 1000 * gain)
  let count = $missed + miss
  set missed = $&count
  echo "range 1, $q e-: HIT rises $&rises, gain $&gain V/e-, at 60 ns $&settled V against a baseline of $&base V"
  if $q = 5000
    set gain_r1 = $&gain
  end
  set peak_r1 = $&peak
  set base_r1 = $&base
  set charge_r1 = $q
end

alterparam range = 1
foreach q $charges_r2
  alterparam charge = $q
  reset
  tran 0.1n 125n
  meas tran base avg v(xchannel.csa_out) from=14n to=19n
  meas tran peak max v(xchannel.csa_out) from=20n to=120n
  meas tran settled find v(xchannel.csa_out) at=120n
  let rises = rise_count(v(hit) gt $half)
  let gain = (peak - base) / $q
  let miss = (rises ne 1) or (abs(settled - base) gt 1000 * gain)
  let count = $missed + miss
  set missed = $&count
  echo "range 2, $q e-: HIT rises $&rises, gain $&gain V/e-, at 100 ns $&settled V against a baseline of $&base V"
  if $q = 5000
    set gain_r2 = $&gain
  end
  set peak_r2 = $&peak
  set base_r2 = $&base
  set charge_r2 = $q
end
alterparam range = 0
.endc
