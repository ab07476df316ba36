.subckt fulnar_ac rfin rfout vcc ibias gnd gnd_rf vcc_steer vdd_lv gain_lo lo flag
rin rfin gnd 100
rout rfout gnd 25
* Unequal forward and reverse transconductances, so that S21 and S12 differ
gforward gnd rfout rfin gnd 0.1
greverse gnd rfin rfout gnd 0.001
* Takes the reference current, which has no other path here.
rbias ibias gnd 10k
.ends fulnar_ac
