.subckt fulnar rfin rfout vcc ibias gnd gnd_rf vcc_steer vdd_lv gain_lo clk rst_n hold_sel1 hold_sel0 overload
* Q2's load as a resistor, so the cascode's current sets coll
rc vcc coll 100
xle emit gnd standin_coil
xcore rfin emit coll rfout vcc ibias gnd mid standin_core
* The controller's overload output, low
roverload overload gnd 1k
.ends fulnar

* One picohenry keeps the inductor that the emitter current is read from, at 15 mohm for 2.44 GHz
.subckt standin_coil a b
l1 a tap 1p
r1 tap b 10
.ends standin_coil

.subckt standin_core in emit coll rfout vcc ibias gnd mid
* SUPPLY AND REFERENCE
rdivider vcc gnd 20k
rref ibias refe 3k
rqe refe gnd 1k

* SIGNAL PATH
* 100 ohm in, 200 ohm out and a cubic transconductance, 0.1 S - 7.5 A/V^3, which puts IIP3 at
* -10 dBm of available power in the small-signal limit. Nodes signal and drive hold mA as volts.
rin in gnd 100
rout rfout gnd 200
bsignal signal gnd v=100*v(in)-7500*v(in)*v(in)*v(in)
bout gnd rfout i=1e-3*v(signal)

* Q1 AND Q2
* Q1 carries 40 times the reference current, read across rref, plus the signal
bdrive drive gnd v=40*v(ibias,refe)/3+v(signal)
rq2 coll mid 100
xq1a mid emit drive gnd standin_q1 share=1
xq1b mid emit drive gnd standin_q1 share=2
xq1c mid emit drive gnd standin_q1 share=3
xq1d mid emit drive gnd standin_q1 share=4
xq1e mid emit drive gnd standin_q1 share=5
xq1f mid emit drive gnd standin_q1 share=6
xq1g mid emit drive gnd standin_q1 share=7
xq1h mid emit drive gnd standin_q1 share=8
xq1i mid emit drive gnd standin_q1 share=9
xq1j mid emit drive gnd standin_q1 share=10
xq1k mid emit drive gnd standin_q1 share=11
xq1l mid emit drive gnd standin_q1 share=12
xq2 drive gnd standin_q2
.ends standin_core

* Instance k carries k/78 of the drive, so that a repeated or missing probe changes the sum.
* Its base is fed by a current and the npn has no Early effect, so Ic is bf times that current.
.subckt standin_q1 c e drive gnd share=1
bbase gnd b i={share/78}*1e-5*v(drive)
qnpn13g2 c b e standin_npn
.model standin_npn npn bf=100 is=1e-16
.ends standin_q1

* Q2 as a probe alone: its npn carries the sum of the Q1 currents from a source of its own, so the
* supply current and every node voltage stay as they are without it.
.subckt standin_q2 drive gnd
vcollector collector gnd 1
bbase gnd b i=1e-5*v(drive)
qnpn13g2 collector b gnd standin_npn
.model standin_npn npn bf=100 is=1e-16
.ends standin_q2
