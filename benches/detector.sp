* overload detector: one tone ramped up and down slowly in high gain, the flag's set and clear levels
.include $ROOT/spice/fulnar.spice

* TONE
* 2.44 GHz from -40 dBm, up 30 dB in 200 ns from 20 ns and down again by 420 ns. At 0.15 dB/ns
* the detector's few ns of delay read its set level high and its clear level low, both against its rows.
.param low_dbm=-40
.param span_db=30
.param start=20n
.param ramp=200n
blevel level 0 v={low_dbm}+{span_db}/{ramp}*(min(max(time-{start},0),{ramp})-min(max(time-{start}-{ramp},0),{ramp}))
bsource source 0 v=2*sqrt(2*50*1e-3)*pow(10,v(level)/20)*sin(2*pi*2.44e9*time)
rsrc source rfin 50

* SUPPLY AND LOAD
vcc vcc 0 {vdd}
iref vcc ibias 100u
rload rfout 0 50

* GAIN STEP PINS
* lo held low, so the amplifier stays in high gain whatever the flag does
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
rrequest gain_lo 0 1k
vlo lo_drive 0 0
rlo lo_drive lo 1k
cflag flag 0 10f

xdut rfin rfout vcc ibias 0 0 vcc_steer vdd_lv gain_lo lo flag fulnar_ac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(source) v(flag) v(vdd_lv) v(xdut.mid) v(xdut.coll)
shell rm -f detector.dat
* Gear integration, since the trapezoidal rule stopped on a timestep too small in Q1 in two of
* twenty mismatch samples at fast_cold. Nominal levels move by 0.05 dB
option method=gear
tran 10p 440n 0 25p
let source = v(source)
let flag = v(flag)
let vdd_lv = v(vdd_lv)
let vce_q2 = v(xdut.coll) - v(xdut.mid)
wrdata detector.dat source flag vdd_lv vce_q2
.endc
.end
