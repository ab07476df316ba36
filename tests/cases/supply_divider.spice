.subckt fulnar_ac rfin rfout vcc ibias gnd gnd_rf vcc_steer vdd_lv gain_lo lo flag
* With the 50 ohm load, rfout takes a quarter of the ripple at vcc
rtop vcc rfout 150
* No path from vcc to rfin, so reading rfin in place of rfout fails
rin rfin gnd 50
* Takes the reference current, which has no other path here.
rbias ibias gnd 10k
.ends fulnar_ac
