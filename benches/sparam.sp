* fulnar S-parameters, 50 ohm ports
.include $ROOT/spice/fulnar.spice

vcc vcc 0 {vdd}
iref vcc ibias 100u
* GAIN STEP AND LOGIC PINS
* The row's gain_lo sets the mode. The controller's d_cosim model does not evaluate in a small-signal
* analysis, so the deck holds fulnar_ac and drives lo as the controller's output cell would.
.param gain_lo=0
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vrequest request 0 {gain_lo*vdd_lv}
rrequest request gain_lo 1k
rlo request lo 1k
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
shell rm -f band.txt wide.txt

* BAND
sp lin 17 2.40G 2.48G
wrdata band.txt s_1_1 s_2_1 s_1_2 s_2_2

* STABILITY
sp dec 100 0.1G 10G
wrdata wide.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
