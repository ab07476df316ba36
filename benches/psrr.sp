* fulnar supply rejection, ripple on vcc to rfout
.include $ROOT/spice/fulnar.spice

* SUPPLY
* 1 ohm, the output resistance of a regulator or of a bench supply at its leads
vsupply supply 0 dc {vdd} ac 1
rsupply supply vcc 1
iref vcc ibias 100u
xdut rfin rfout vcc ibias 0 fulnar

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
