* fulnar function bench
.include $ROOT/spice/fulnar.spice

* POWER-UP
* vcc comes up first with the reference off, so the ibias-off state settles and is read.
* A 10 ns ramp outruns vb2, which Cb2 holds back through the divider, and puts 2 V across Q2
* while it is off. No real supply is that fast, so vcc takes 100 ns.
vcc vcc 0 pwl(0 0 100n {vdd})
iref vcc ibias pwl(0 0 400n 0 410n 100u)

* -30 DBM TONE FROM 50 OHM
* 20 mV peak open circuit is 1 uW available from 50 ohm. The tone waits 1.1 us after the
* reference, so that a compensated mirror can settle within 1 us and the idle state be read after it.
vsrc source 0 sin(0 20m 2.44e9 1510n)
rsrc source rfin 50
rload rfout 0 50
* Breakpoints every 40 ps under the tone hold the step that the DFT needs, a tenth of a period.
* Without them a circuit with little reactance under the tone lets the step control reach 1 ns.
vtick tick 0 pwl(0 0 40p 0) td=1510n r=0

* GAIN STEP AND LOGIC PINS
* The steering rail and the logic supply come up with vcc, and reset is held until 200 ns as a
* power-on reset would be. High gain is asked for, and no clock runs. --at request_ohm=1e12 leaves
* gain_lo open, for the power-up with the pin undriven (outside CI).
.param request_ohm=1k
vsteer vcc_steer 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})
vreset reset 0 pwl(0 0 200n 0 201n {vdd_lv})
rreset reset rst_n 1k
rrequest gain_lo 0 {request_ohm}
rclock clk 0 1k
rhold1 hold_sel1 0 1k
rhold0 hold_sel0 0 1k
coverload overload 0 1p

xdut rfin rfout vcc ibias 0 0 vcc_steer vdd_lv gain_lo clk rst_n hold_sel1 hold_sel0 overload fulnar

.save v(source) v(rfout) v(vcc) i(vcc) @iref[current] v(ibias) v(xdut.emit) v(xdut.coll)
+ v(xdut.mid) v(xdut.xcore.refe) l.xdut.xle.l1#branch v(vcc_steer) i(vsteer) v(vdd_lv) i(vlv) v(overload)

.control
set num_threads=1
shell rm -f function.dat
* Steps of up to 1 ns through the power-up and the idle reads, and at most 40 ps under the tone
tran 100p 1610n 0 1n uic
set wr_singlescale
set wr_vecnames
* Seventeen digits, since two points around a breakpoint can lie closer than the default nine
* digits tell apart, and the DFT refuses a repeated time
set numdgt=16

* WAVEFORMS
let supply = -i(vcc)
let reference = @iref[current]
let mid = v(xdut.mid)
let emit = v(xdut.emit)
let coll = v(xdut.coll)
let ibias = v(ibias)
let refe = v(xdut.xcore.refe)
let emitter_current = l.xdut.xle.l1#branch
let vcc_steer = v(vcc_steer)
let steer = -i(vsteer)
let vdd_lv = v(vdd_lv)
let logic = -i(vlv)
let overload = v(overload)
wrdata function.dat v(source) v(rfout) v(vcc) supply reference mid emit coll ibias refe emitter_current vcc_steer steer vdd_lv logic overload
.endc
.end
