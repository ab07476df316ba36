* Stand-in for the small-signal view whose gain steps with lo: a matched 50 ohm input, a
* transconductance of 0.16 S in high gain and 0.04 S with lo at the logic supply, into 50 ohm
.subckt fulnar_ac rfin rfout vcc ibias gnd gnd_rf vcc_steer vdd_lv gain_lo lo flag
rin rfin gnd 50
rout rfout gnd 50
gout gnd rfout cur='v(rfin)*(0.16-0.12*v(lo)/v(vdd_lv))'
rbias ibias gnd 10k
rflag flag gnd 1k
.ends fulnar_ac
