.subckt fulnar rfin rfout vcc ibias gnd

* INPUT SERIES COIL
* tunes out the reactance of Cin and C_in, and brings the source to Xopt
xlg rfin in coil l=5.3n

* EMITTER DEGENERATION
* gm Le / C_in = 50 ohm, which the stage's Ropt equals
xle emit gnd coil l=0.37n

* OUTPUT TANK
* resonates with coll capacitance and the series Cout
xlc vcc coll coil l=6.0n

xcore in emit coll rfout vcc ibias gnd fulnar_core

.ends fulnar
