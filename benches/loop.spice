Pixel channel: CSA loop gain and phase margin in both ranges
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/benches/settings.spice
.include $ROOT/spice/channel.spice
.param range=0 injection=1

* FRONT END
* The CSA's feedback returns to IN, and M0's gate (GATE) is joined to it here
* through the probe instead of in the channel. Loads as in the channel.
vdd vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
xbias vbn vcasn vbp vcasp vbrst vdump vbl vfb vbifb vbsf vbcmp vbdac vbdly vbraise vdd_bias 0 bias
xsensor elec 0 sensor charge=0
xcsa elec gate csa_out range rstb vbn vcasn vbp vcasp vbrst vdump vbl vdd 0 csa
xelbias elec csa_out vfb vbifb vdd 0 elbias
xfollower csa_out follower_out vbsf vdd 0 follower
xwire_elec elec 0 cparasitic c=2f
xwire_csa csa_out 0 cparasitic c=4f
brange range_drive 0 v={v(vdd_bias) * range}
rrange range_drive range 2k
rrstb vdd_bias rstb 2k

* PROBE
* Voltage injection in series from IN to GATE, then current injection into
* IN. The loop gain combines both: T = (Tv*Ti - 1) / (Tv + Ti + 2).
vprobe gate elec dc 0 ac {injection}
iinject 0 elec dc 0 ac {1 - injection}

.control
foreach r 0 1
  alterparam range = $r
  alterparam injection = 1
  reset
  ac dec 40 1k 10G
  set voltage_plot = $curplot
  alterparam injection = 0
  reset
  ac dec 40 1k 10G
  let tv = -{$voltage_plot}.v(elec) / {$voltage_plot}.v(gate)
  let ix = -i(vprobe)
  let ti = -(ix - 1) / ix
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=unity
  meas ac dc_db find loop_db at=10k
  let margin = 180 + phase_unity
  echo "range $r: loop gain $&dc_db dB at 10 kHz, unity at $&unity Hz"
  if $r = 0
    echo "pm_r1_deg = $&margin"
  else
    echo "pm_r2_deg = $&margin"
  end
end
.endc
.end
