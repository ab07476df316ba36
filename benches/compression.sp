* gain compression of a 2.44 GHz tone at pin_dbm of available power
.include $ROOT/spice/fulnar.spice

* TONE
* The source amplitude is 2 sqrt(2 R P), twice the matched port's peak voltage.
* The make target sets pin_dbm for each run, and -40 dBm stands for a run by hand.
.param pin_dbm=-40
* Written without spaces, since signoff's check that a deck uses each --at parameter misses a name after a space
.param tone_v={2*sqrt(2*50*1e-3*pow(10,pin_dbm/10))}
vtone source 0 sin(0 {tone_v} 2.44g)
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
shell rm -f compression.dat

* TOLERANCE
* As in the two-tone bench, so that small-signal gain and the products share one solver setting
option reltol=1e-5

* SETTLING AND TWO WINDOWS
* 200 ns lets the bias settle at each drive, then two 50 ns windows of 122 periods each
tran 4p 300n 199n 4p

let source = v(source)
let rfout = v(rfout)
wrdata compression.dat source rfout
.endc
.end
