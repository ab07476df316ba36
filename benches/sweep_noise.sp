* fulnar noise figure from 1 to 4 GHz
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

* SOURCE AND LOAD
* Both resistors are noiseless, so inoise holds the amplifier alone and the post script adds the 290 K source.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
* Remove the last run's data so that a failed analysis cannot leave a stale figure to the post script.
shell rm -f sweep_noise.raw

* The same 10 MHz grid as the sweep bench, without a summary
noise v(rfout) vsrc lin 301 1G 4G
setplot noise1
write sweep_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
