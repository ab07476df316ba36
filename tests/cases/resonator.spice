.subckt fulnar_ac rfin rfout vcc ibias gnd gnd_rf vcc_steer vdd_lv gain_lo lo flag
* Series 10 ohm, 10 nH and 0.4788 pF from rfin to rfout, resonant at 2.30 GHz
rseries rfin a 10
lseries a b 10n
cseries b rfout 4.788335710885528e-13
* Takes the reference current, which has no other path here.
rbias ibias gnd 10k
.ends fulnar_ac
