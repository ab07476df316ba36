* fulnar noise figure at 2.44 GHz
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
shell rm -f noise.raw

* One point a summary keeps each device's noise in noise1 for the contribution list.
noise v(rfout) vsrc lin 1 2.44G 2.44G 1
setplot noise1
* A raw file, because device noise names hold spaces.
write noise.raw all
.endc
.end
