* mode change by gain_lo, low gain at 200 ns and high gain at 500 ns, with or without a blocker
.include $ROOT/spice/fulnar.spice

* TONES
* A -40 dBm wanted tone at 2.44 GHz all along. With blocker = 1, a -10 dBm blocker at 2.40 GHz is
* ramped in over the first 100 ns, so the overload protection holds low gain throughout.
.param blocker=0
.param wanted_v={2*sqrt(2*50*1e-3*pow(10,-40/10))}
.param blocker_v={2*sqrt(2*50*1e-3*pow(10,-10/10))}
vwanted wanted 0 sin(0 {wanted_v} 2.44g)
bblocker source wanted v={blocker*blocker_v}*min(time/100n,1)*sin(2*pi*2.40e9*time)
rsrc source rfin 50

* SUPPLY AND LOAD
vcc vcc 0 {vdd}
iref vcc ibias 100u
rload rfout 0 50

* GAIN STEP AND LOGIC PINS
* gain_lo rises at 200 ns and falls at 500 ns with 1 ns edges. Reset is held for the first 20 ns,
* the 32 MHz clock runs, and hold_sel = 0 sets the shortest hold.
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vrequest request 0 pwl(0 0 200n 0 201n {vdd_lv} 500n {vdd_lv} 501n 0)
rrequest request gain_lo 1k
vreset reset 0 pwl(0 0 20n 0 21n {vdd_lv})
rreset reset rst_n 1k
vclock clock 0 pulse(0 {vdd_lv} 5n 1n 1n 14.625n 31.25n)
rclock clock clk 1k
rhold1 hold_sel1 0 1k
rhold0 hold_sel0 0 1k
coverload overload 0 1p

xdut rfin rfout vcc ibias 0 0 vcc_steer vdd_lv gain_lo clk rst_n hold_sel1 hold_sel0 overload fulnar

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(source) v(rfout) v(xdut.mid) v(xdut.emit) v(xdut.coll) v(ibias) v(xdut.xcore.refe) v(vcc_steer)
save v(xdut.xstep.bias) v(xdut.xstep.sense_c) v(xdut.xstep.replica_c)
shell rm -f modechange.dat

* The gain only has to be followed to within 1 dB here, so a looser tolerance saves most of the steps
option reltol=1e-3
tran 10p 800n 0 40p

* COLLECTOR-EMITTER VOLTAGE OF EVERY HBT
let vce_q1 = v(xdut.mid) - v(xdut.emit)
let vce_q2 = v(xdut.coll) - v(xdut.mid)
let vce_q2d = v(vcc_steer) - v(xdut.mid)
let vce_qref = v(ibias) - v(xdut.xcore.refe)
* The detector's HBTs have their emitters on vss, the bench's ground
let vce_qd_bias = v(xdut.xstep.bias)
let vce_qd_sense = v(xdut.xstep.sense_c)
let vce_qd_replica = v(xdut.xstep.replica_c)
let source = v(source)
let rfout = v(rfout)
wrdata modechange.dat source rfout vce_q1 vce_q2 vce_q2d vce_qref vce_qd_bias vce_qd_sense vce_qd_replica
.endc
.end
