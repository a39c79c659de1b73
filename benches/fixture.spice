* BENCH WIRING
* The channel with its sensor, biases, configuration bits, threshold line and
* the next stage on HIT. A deck sets charge, range, rsten, mask, code, vth and
* ramp. With ramp=1 both supplies rise from zero in 1 us. The biases have their
* own supply, so vdd carries the channel alone.
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vsupply_bias vdd_bias 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
xbias vbn vcasn vbp vcasp vbrst vdump vbl vfb_bias vbifb vbsf vbcmp vbdac vbdly vbraise vdd_bias 0 bias

* BASELINE SHIFT
* In DC the CSA output follows the feedback gate one to one, so a threshold
* search sweeps this source to move the output across the trip point.
vshift vfb vfb_bias dc 0
xsensor elec 0 sensor charge={charge}
iprobe elec 0 dc 0 ac 1
xsettings trim0 trim1 trim2 trim3 range rsten mask vdd_bias 0 settings code={code} range={range} rsten={rsten} mask={mask}

* THRESHOLD LINE
* The matrix's global line is slow and loaded, and the channel draws no DC
* current from it.
vth vth_source 0 dc {vth}
rth vth_source vth 20k
cth vth 0 1p

xchannel elec hit trim0 trim1 trim2 trim3 range rsten mask vth
+ vbn vcasn vbp vcasp vbrst vdump vbl vfb vbifb vbsf vbcmp vbdac vbdly vbraise vdd 0 channel
xhitload hit vdd 0 hitload
