* fulnar noise figure at 2.44 GHz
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

* SOURCE AND LOAD
* Both resistors are noiseless, so inoise holds the amplifier alone and the post script adds the 290 K source.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
* Remove the last run's data so that a failed analysis cannot leave a stale figure to the post script.
shell rm -f noise.raw

* One point a summary keeps each device's noise in noise1 for the contribution list.
noise v(rfout) vsrc lin 1 2.44G 2.44G 1
setplot noise1
* A raw file, because device noise names hold spaces.
write noise.raw all
.endc
.end
