* wanted tone under a -10 dBm blocker in low gain
.include $ROOT/spice/fulnar.spice

* TONES
* A -40 dBm wanted tone at 2.44 GHz and a -10 dBm blocker at 2.40 GHz, on a 20 MHz grid, so that a
* 50 ns window holds whole periods of both. The wanted tone alone is read from 100 to 150 ns, then
* the blocker is ramped in from 150 to 200 ns and the wanted tone read again from 300 to 400 ns.
.param wanted_v={2*sqrt(2*50*1e-3*pow(10,-40/10))}
.param blocker_v={2*sqrt(2*50*1e-3*pow(10,-10/10))}
vwanted wanted 0 sin(0 {wanted_v} 2.44g)
bblocker source wanted v={blocker_v}*min(max(time-150n,0)/50n,1)*sin(2*pi*2.40e9*time)
rsrc source rfin 50

* SUPPLY AND LOAD
vcc vcc 0 {vdd}
iref vcc ibias 100u
rload rfout 0 50

* GAIN STEP AND LOGIC PINS
* Low gain asked for through gain_lo; the controller's output follows within the first ns of the run,
* which starts from the high-gain operating point because d_cosim does not evaluate there.
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vrequest request 0 {vdd_lv}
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
save v(source) v(rfout) v(xdut.mid) v(xdut.emit) v(xdut.coll) v(ibias) v(xdut.xcore.refe) v(vcc_steer)
save v(xdut.xstep.bias) v(xdut.xstep.sense_c) v(xdut.xstep.replica_c)
shell rm -f blocker.dat

* The wanted tone is read to 0.01 dB with a looser tolerance, which saves most of the steps.
* Steps of at most 10 ps hold the blocker at 40 points a period for the Vce peaks.
option reltol=1e-3
tran 10p 400n 0 10p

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
wrdata blocker.dat source rfout vce_q1 vce_q2 vce_q2d vce_qref vce_qd_bias vce_qd_sense vce_qd_replica
.endc
.end
