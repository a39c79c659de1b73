Drawn csa core: range-1 gain for a 5 ke- hit
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/bias.spice
.include $ROOT/build/netlist/elbias.spice
.include $ROOT/build/netlist/follower.spice
.param charge=5000

* FRONT END
* The csa alone with its next stage and the channel's wire loads. RANGE and
* RSTB are held through 2 kohm as a register output holds them, in range 1
* with the reset current steered to VDUMP.
vdd vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
xbias vbn vcasn vbp vcasp vbrst vdump vbl vfb vbifb vbsf vbcmp vbdac vbdly vbraise vdd_bias 0 bias
xsensor elec 0 sensor charge={charge}
xcsa elec elec csa_out range rstb vbn vcasn vbp vcasp vbrst vdump vbl vdd 0 csa
xelbias elec csa_out vfb vbifb vdd 0 elbias
xfollower csa_out follower_out vbsf vdd 0 follower
xwire_elec elec 0 cparasitic c=2f
xwire_csa csa_out 0 cparasitic c=4f
rrange range 0 2k
crange range 0 2f
rrstb vdd_bias rstb 2k
crstb rstb 0 3f

.control
tran 0.05n 50n
meas tran base_r1 avg v(csa_out) from=14n to=19n
meas tran peak_r1 max v(csa_out) from=20n to=50n
let r1_uv_per_e = (peak_r1 - base_r1) / 5000 * 1e6
echo "r1_uv_per_e = $&r1_uv_per_e"
.endc
.end
