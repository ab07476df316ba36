* fulnar noise figure from 1 to 4 GHz
.include $ROOT/spice/fulnar.spice

vcc vcc 0 {vdd}
iref vcc ibias 100u
xdut rfin rfout vcc ibias 0 fulnar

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
