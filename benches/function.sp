* fulnar function bench
.include $ROOT/spice/fulnar.spice

* POWER-UP
* vcc comes up first with the reference off, so the ibias-off state settles and is read.
* A 10 ns ramp outruns vb2, which Cb2 holds back through the divider, and puts 2 V across Q2
* while it is off. No real supply is that fast, so vcc takes 100 ns.
vcc vcc 0 pwl(0 0 100n {vdd})
iref vcc ibias pwl(0 0 300n 0 310n 100u)

* -30 DBM TONE FROM 50 OHM
* 20 mV peak open circuit is 1 uW available from 50 ohm
vsrc source 0 sin(0 20m 2.44e9 700n)
rsrc source rfin 50
rload rfout 0 50

xdut rfin rfout vcc ibias 0 fulnar

.save v(source) v(rfout) v(vcc) i(vcc) @iref[current] v(ibias) v(xdut.emit) v(xdut.coll)
+ v(xdut.xcore.mid) v(xdut.xcore.refe) l.xdut.xle.l1#branch

.control
set num_threads=1
shell rm -f function.dat
* Steps of at most 25 ps keep the tone at 16 points a period for the DFT
tran 100p 800n 0 25p uic
set wr_singlescale
set wr_vecnames

* WAVEFORMS
let supply = -i(vcc)
let reference = @iref[current]
let mid = v(xdut.xcore.mid)
let emit = v(xdut.emit)
let coll = v(xdut.coll)
let ibias = v(ibias)
let refe = v(xdut.xcore.refe)
let emitter_current = l.xdut.xle.l1#branch
wrdata function.dat v(source) v(rfout) v(vcc) supply reference mid emit coll ibias refe emitter_current
.endc
.end
