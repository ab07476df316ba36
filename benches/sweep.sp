* fulnar S-parameters from 1 to 4 GHz, 50 ohm ports
.include $ROOT/spice/fulnar.spice

vcc vcc 0 {vdd}
iref vcc ibias 100u
xdut rfin rfout vcc ibias 0 fulnar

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
