* PORTS
* | port      | direction     | description                                                          |
* | rfin      | input         | RF input, 50 ohm, DC blocked inside                                  |
* | rfout     | output        | RF output, 50 ohm, DC blocked inside                                 |
* | vcc       | supply        | 1.9 to 2.1 V                                                         |
* | ibias     | input         | reference current, 100 uA into the pin, pin near one Vbe             |
* | vss       | ground        | substrate and every return but vss_rf's, its own lead                |
* | vss_rf    | ground        | return of Le and of the cascode bases' MIMs (Cb2, Cb2d), its own lead |
* | vcc_steer | supply        | return of the steered current in low gain, at vcc on the board       |
* | vdd_lv    | supply        | 1.08 to 1.32 V logic supply, leakage only                            |
* | gain_lo   | input         | CMOS on vdd_lv, 1 asks for low gain; a weak pull-down reads open as 0 |
* | clk       | input         | reference clock, 16 to 40 MHz, counts the overload hold              |
* | rst_n     | input         | clears the overload hold                                             |
* | hold_sel1 | input         | hold time select, high bit: 1, 4, 16 or 64 us at 32 MHz              |
* | hold_sel0 | input         | hold time select, low bit                                            |
* | overload  | output        | high while the overload protection holds low gain                    |
* The ground pin is vss, since ngspice ties every node named gnd to node 0, and a package lead on
* a gnd pin would then carry no current.
.subckt fulnar rfin rfout vcc ibias vss vss_rf vcc_steer vdd_lv gain_lo clk rst_n hold_sel1 hold_sel0 overload

* INPUT SERIES COIL
* tunes out the reactance of Cin and C_in, and brings the source to Xopt
xlg rfin in coil l=5.3n

* EMITTER DEGENERATION
* gm Le / C_in = 50 ohm, which the stage's Ropt equals
xle emit vss_rf coil l=0.37n

* OUTPUT TANK
* resonates with coll capacitance and the series Cout
xlc vcc coll coil l=6.0n

xcore in emit coll rfout vcc ibias vss mid vb2 tap vss_rf fulnar_core
xstep mid vb2 tap vcc vcc_steer vdd_lv vss gain_lo lo flag vss_rf fulnar_step
xctrl gain_lo flag clk rst_n hold_sel1 hold_sel0 lo overload vdd_lv vss fulnar_ctrl

.ends fulnar

* CONTROLLER
.include spice/fulnar_ctrl.spice

* SMALL-SIGNAL VIEW
* d_cosim does not evaluate in op, ac, sp or noise, where its outputs stay low whatever its inputs.
* Small-signal decks therefore hold this copy without the controller and drive lo themselves.
.subckt fulnar_ac rfin rfout vcc ibias vss vss_rf vcc_steer vdd_lv gain_lo lo flag
xlg rfin in coil l=5.3n
xle emit vss_rf coil l=0.37n
xlc vcc coll coil l=6.0n
xcore in emit coll rfout vcc ibias vss mid vb2 tap vss_rf fulnar_core
xstep mid vb2 tap vcc vcc_steer vdd_lv vss gain_lo lo flag vss_rf fulnar_step
.ends fulnar_ac
