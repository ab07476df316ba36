.subckt fulnar rfin rfout vcc ibias gnd
rin rfin mid {50/3}
rout mid rfout {50/3}
rshunt mid gnd {200/3}
* Takes the reference current, which has no other path here.
rbias ibias gnd 10k
.ends fulnar
