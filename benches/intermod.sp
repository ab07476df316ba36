* third-order intermodulation of two tones at 2.42 and 2.46 GHz, pin_dbm of available power each
.include $ROOT/spice/fulnar.spice

* TONES
* As in the two-tone bench, with the power per tone a parameter. The make target sets pin_dbm
* for each run, and -35 dBm stands for a run by hand.
.param pin_dbm=-35
* Written without spaces, since signoff's check that a deck uses each --at parameter misses a name after a space
.param tone_v={2*sqrt(2*50*1e-3*pow(10,pin_dbm/10))}
vtone1 tone1 0 sin(0 {tone_v} 2.42g)
vtone2 source tone1 sin(0 {tone_v} 2.46g)
rsrc source rfin 50

* SUPPLY AND LOAD
vcc vcc 0 {vdd}
iref vcc ibias 100u
rload rfout 0 50

* GAIN STEP AND LOGIC PINS
* High gain, asked for through gain_lo; reset is held, so the overload hold is clear
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
rrequest gain_lo 0 1k
rreset rst_n 0 1k
rclock clk 0 1k
rhold1 hold_sel1 0 1k
rhold0 hold_sel0 0 1k
coverload overload 0 1p
xdut rfin rfout vcc ibias 0 0 vcc_steer vdd_lv gain_lo clk rst_n hold_sel1 hold_sel0 overload fulnar

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(source) v(rfout)

* A failed run must leave no waveform behind for the post script
shell rm -f intermod.dat

* TOLERANCE AND WINDOWS
* reltol and the windows are the two-tone bench's, whose notes give the reasons
option reltol=1e-5
tran 4p 300n 199n 4p

let source = v(source)
let rfout = v(rfout)
wrdata intermod.dat source rfout
.endc
.end
