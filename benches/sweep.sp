* fulnar S-parameters from 1 to 4 GHz, 50 ohm ports
.include $ROOT/spice/fulnar.spice

vcc vcc 0 {vdd}
iref vcc ibias 100u
* GAIN STEP AND LOGIC PINS
* High gain. The controller's d_cosim model does not evaluate in a small-signal analysis, so the deck
* holds fulnar_ac and drives lo low as the controller's output cell would.
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
rrequest gain_lo 0 1k
rlo lo 0 1k
cflag flag 0 10f
xdut rfin rfout vcc ibias 0 0 vcc_steer vdd_lv gain_lo lo flag fulnar_ac

* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
* No save line, because ngspice drops the S vectors when any node is left unsaved.
set wr_singlescale
set wr_vecnames
* Remove the last run's data so that a failed sweep cannot leave stale figures to the post script.
shell rm -f sweep.txt

* 10 MHz steps put 2.44 GHz and both edges of the 2.40 to 2.48 GHz band on the grid
sp lin 301 1G 4G
wrdata sweep.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
