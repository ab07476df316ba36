.subckt fulnar_ac rfin rfout vcc ibias gnd gnd_rf vcc_steer vdd_lv gain_lo lo flag
rin rfin mid {50/3}
rout mid rfout {50/3}
rshunt mid gnd {200/3}
* Takes the reference current, which has no other path here.
rbias ibias gnd 10k
.ends fulnar_ac
