.subckt fulnar rfin rfout vcc ibias gnd gnd_rf vcc_steer vdd_lv gain_lo clk rst_n hold_sel1 hold_sel0 overload
* Shorts the supply source, so the matrix is singular and every analysis fails
vshort vcc gnd 0
rin rfin gnd 50
rout rfout gnd 50
rbias ibias gnd 10k
.ends fulnar
.subckt fulnar_ac rfin rfout vcc ibias gnd gnd_rf vcc_steer vdd_lv gain_lo lo flag
* The same short in the small-signal view
vshort vcc gnd 0
rin rfin gnd 50
rout rfout gnd 50
rbias ibias gnd 10k
.ends fulnar_ac
