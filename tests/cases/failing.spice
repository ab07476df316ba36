.subckt fulnar rfin rfout vcc ibias gnd
* Shorts the supply source, so the matrix is singular and every analysis fails
vshort vcc gnd 0
rin rfin gnd 50
rout rfout gnd 50
rbias ibias gnd 10k
.ends fulnar
