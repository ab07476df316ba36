* Stand-in for fulnar_core in the core bench: Q1's current is gain times the reference, plus a ramp of drift amperes over 1.5 us
.subckt fulnar_core in emit coll rfout vcc ibias gnd mid vb2 tap vss_rf
vsense ibias sense 0
rreference sense gnd 8k
fgain vcc emit vsense {gain}
idrift vcc emit pwl(0 0 1500n {drift})
rload rfout gnd 1meg
.ends
