* two-tone intermodulation at -35 dBm per tone, 2.42 and 2.46 GHz
.include $ROOT/spice/fulnar.spice

* TONES
* Each tone's source amplitude is 2 sqrt(2 R P), twice the matched port's peak voltage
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
* The row's gain_lo sets the mode. Reset is held in a small-signal run, so the overload hold is clear
* and the controller passes the request straight through.
.param gain_lo=0
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vrequest request 0 {gain_lo*vdd_lv}
rrequest request gain_lo 1k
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

* ONLY THE PORTS, THE HBT TERMINALS AND THE CASCODE CURRENT
* Q2 carries Q1's collector current. It is read from Q2 because the extracted core keeps the name
* of the one cascode device but none for the twelve Q1 instances, which share all their nets.
save v(source) v(rfout) v(xdut.mid) v(xdut.emit) v(xdut.coll) v(ibias) v(xdut.xcore.refe)
save @q.xdut.xcore.xq2.qnpn13g2[ic]
save v(vcc_steer)

* A failed run must leave no waveform behind for the post script
shell rm -f twotone.dat

* TOLERANCE
* Tighten reltol for this run, since the third-order products at rfout, tens of uV, lie under the
* Newton tolerance that 1e-4 leaves on nodes near 2 V, and IIP3 then reads 0.1 to 0.15 dB high.
option reltol=1e-5

* SETTLING AND TWO WINDOWS
* 200 ns to settle, then two 50 ns windows, each a whole number of periods of every tone on the
* 20 MHz grid. Points are kept from 199 ns so that the first window lies inside the data.
tran 4p 300n 199n 4p

* CASCODE COLLECTOR CURRENT
* The VBIC collector current leaves out part of the collector's charge current, so at 2.4 GHz
* it reads about 2% below the terminal current.
let ic_cascode = @q.xdut.xcore.xq2.qnpn13g2[ic]

* WAVEFORMS
let source = v(source)
let rfout = v(rfout)
let mid = v(xdut.mid)
let emit = v(xdut.emit)
let coll = v(xdut.coll)
let ibias = v(ibias)
let refe = v(xdut.xcore.refe)
let vcc_steer = v(vcc_steer)
wrdata twotone.dat source rfout mid emit coll ibias refe ic_cascode vcc_steer
.endc
.end
