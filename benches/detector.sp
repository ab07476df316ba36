* overload detector: one tone ramped up and down slowly in high gain, the flag's set and clear levels
.include $ROOT/spice/fulnar.spice

* TONE
* 2.44 GHz, ramped at 0.15 dB/ns from -27 to -11 dBm and back from -21.5 to -30 dBm, where the set,
* clear and Q2 levels lie at every corner. At that rate the detector's few ns of delay read its set
* level high and its clear level low, both against its rows. The tone crosses the rest of its span
* at about 1 dB/ns, since the high levels take most of the run's steps.
vlevel level 0 pwl(0 -34 20n -34 26n -27 132.67n -11 143.17n -21.5 199.83n -30 203.83n -34 210n -34)
bsource source 0 v=2*sqrt(2*50*1e-3)*pow(10,v(level)/20)*sin(2*pi*2.44e9*time)
rsrc source rfin 50

* SUPPLY, LEADS AND LOAD
* leads=1 puts the package's leads in series with each supply and ground, as in the package bench
.param leads=0
vcc board 0 {vdd}
lvcc board vcc {1f+leads*1.5n}
iref board ibias 100u
rload rfout 0 50
lgnd chip 0 {1f+leads*0.3n}
lrf chip_rf 0 {1f+leads*0.1n}

* GAIN STEP PINS
* lo held low, so the amplifier stays in high gain whatever the flag does
vsteer steer_board 0 {vdd}
lsteer steer_board vcc_steer {1f+leads*1n}
vlv vdd_lv 0 {vdd_lv}
rrequest gain_lo 0 1k
vlo lo_drive 0 0
rlo lo_drive lo 1k
cflag flag 0 10f

xdut rfin rfout vcc ibias chip chip_rf vcc_steer vdd_lv gain_lo lo flag fulnar_ac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(source) v(flag) v(vdd_lv) v(xdut.mid) v(xdut.coll)
shell rm -f detector.dat
* Gear integration, since the trapezoidal rule stopped on a timestep too small in Q1 in two of
* twenty mismatch samples at fast_cold. Nominal levels move by 0.05 dB
option method=gear
tran 10p 210n 0 25p
let source = v(source)
let flag = v(flag)
let vdd_lv = v(vdd_lv)
let vce_q2 = v(xdut.coll) - v(xdut.mid)
wrdata detector.dat source flag vdd_lv vce_q2
.endc
.end
