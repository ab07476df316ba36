.subckt fulnar_ac rfin rfout vcc ibias gnd gnd_rf vcc_steer vdd_lv gain_lo lo flag
* With the 50 ohm load, rfout / vcc = 1 / (2 + j w 50 ohm C), whose pole lies at 100 MHz
rseries vcc rfout 50
cshunt rfout gnd 6.366197723675814e-11
rin rfin gnd 50
* Takes the reference current, which has no other path here.
rbias ibias gnd 10k
.ends fulnar_ac
