* overload protection: a -10 dBm blocker arriving in high gain, then removed
.include $ROOT/spice/fulnar.spice

* BLOCKER
* -10 dBm at 2.40 GHz, ramped in from 50 to 150 ns, held to 450 ns and cut off by 452 ns
.param blocker_v={2*sqrt(2*50*1e-3*pow(10,-10/10))}
bblocker source 0 v={blocker_v}*min(max(time-50n,0)/100n,1)*min(max(452n-time,0)/2n,1)*sin(2*pi*2.40e9*time)
rsrc source rfin 50

* SUPPLY AND LOAD
vcc vcc 0 {vdd}
iref vcc ibias 100u
rload rfout 0 50

* GAIN STEP AND LOGIC PINS
* High gain asked for. Reset is held for the first 20 ns, the 32 MHz clock runs with 1 ns edges,
* and hold_sel = 0 sets the shortest hold, 32 clocks.
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
rrequest gain_lo 0 1k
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
save v(source) v(xdut.mid) v(xdut.emit) v(xdut.coll) v(ibias) v(xdut.xcore.refe) v(vcc_steer)
save v(xdut.tap) v(xdut.vb2) v(xdut.xstep.vb2d) v(xdut.flag) v(overload) v(vdd_lv)
save v(xdut.xstep.bias) v(xdut.xstep.sense_c) v(xdut.xstep.replica_c)
shell rm -f overload.dat

* The gain only has to be followed to within 1 dB here, so a looser tolerance saves most of the steps
option reltol=1e-3
tran 10p 1800n 0 200p

* COLLECTOR-EMITTER VOLTAGE OF EVERY HBT
let vce_q1 = v(xdut.mid) - v(xdut.emit)
let vce_q2 = v(xdut.coll) - v(xdut.mid)
let vce_q2d = v(vcc_steer) - v(xdut.mid)
let vce_qref = v(ibias) - v(xdut.xcore.refe)
* The detector's HBTs have their emitters on vss, the bench's ground
let vce_qd_bias = v(xdut.xstep.bias)
let vce_qd_sense = v(xdut.xstep.sense_c)
let vce_qd_replica = v(xdut.xstep.replica_c)

* MODE AND LOGIC
let source = v(source)
let tap = v(xdut.tap)
let vb2 = v(xdut.vb2)
let vb2d = v(xdut.xstep.vb2d)
let flag = v(xdut.flag)
let overload = v(overload)
let vdd_lv = v(vdd_lv)
wrdata overload.dat source tap vb2 vb2d flag overload vdd_lv vce_q1 vce_q2 vce_q2d vce_qref vce_qd_bias vce_qd_sense vce_qd_replica
.endc
.end
