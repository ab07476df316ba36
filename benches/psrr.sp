* fulnar supply rejection, ripple on vcc to rfout
.include $ROOT/spice/fulnar.spice

* SUPPLY
* 1 ohm, the output resistance of a regulator or of a bench supply at its leads
vsupply supply 0 dc {vdd} ac 1
rsupply supply vcc 1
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
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Remove the last run's data so that a failed sweep cannot leave stale figures to the post script.
shell rm -f psrr_curve.txt psrr_spot.txt

* CURVE
ac dec 50 1Meg 10G
wrdata psrr_curve.txt v(rfout) v(vcc)

* 2.44 GHZ
ac lin 1 2.44G 2.44G
wrdata psrr_spot.txt v(rfout) v(vcc)
.endc
.end
