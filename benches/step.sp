* fulnar gain step, S21 at 2.44 GHz in high gain and then in low gain
.include $ROOT/spice/fulnar.spice

vcc vcc 0 {vdd}
iref vcc ibias 100u

* GAIN STEP AND LOGIC PINS
* The controller's d_cosim model does not evaluate in a small-signal analysis, so the deck holds
* fulnar_ac and drives gain_lo and lo together, as the controller passes the request through.
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vrequest request 0 0
rrequest request gain_lo 1k
rlo request lo 1k
cflag flag 0 10f
xdut rfin rfout vcc ibias 0 0 vcc_steer vdd_lv gain_lo lo flag fulnar_ac

* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f high.txt low.txt

* HIGH GAIN
sp lin 1 2.44G 2.44G
wrdata high.txt s_1_1 s_2_1 s_1_2 s_2_2

* LOW GAIN
* The request goes to the logic supply's level, read from its own source
let logic = @vlv[dc]
alter vrequest dc = $&logic
sp lin 1 2.44G 2.44G
wrdata low.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
