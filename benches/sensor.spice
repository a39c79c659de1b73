* SENSOR
* A hit pulls its charge out of ELEC, as the collected electrons do. The 0.3 ns
* edges add half their length each to the 0.7 ns top, so the pulse holds
* exactly charge times q.
.subckt sensor ELEC VSS charge=0 arrival=20n leakage=100p
Cdetector ELEC VSS 150f
Ihit ELEC VSS pulse(0 {charge*1.602177e-19/1n} {arrival} 0.3n 0.3n 0.7n 1)
Ileak ELEC VSS {leakage}
.ends sensor
