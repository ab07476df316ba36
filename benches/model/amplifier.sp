* fulnar noise figure and gain at 2.44 GHz, for the model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/fulnar.spice

* Holding the HBT thermal nodes at first keeps Newton from a NaN temperature in the
* self-heating network
@NODESET@

vcc vcc 0 {vdd}
iref vcc ibias 100u
* GAIN STEP AND LOGIC PINS
* High gain. The controller's d_cosim model does not evaluate in a small-signal analysis, so the deck
* holds fulnar_ac and drives lo low as the controller's output cell would.
vsteer vcc_steer 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
rrequest gain_lo 0 1k
rlo lo 0 1k
cflag flag 0 10f
xdut rfin rfout vcc ibias 0 0 vcc_steer vdd_lv gain_lo lo flag fulnar_ac

* SOURCE AND LOAD
* Both noiseless, as in the noise bench, so inoise holds the amplifier alone
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads=1
set numdgt=12

* OPERATING POINT
op
let vmid = v(xdut.mid)
let vcoll = v(xdut.coll)
let vvb2 = v(xdut.vb2)
let ic2 = @q.xdut.xcore.xq2.qnpn13g2[ic]
let supply = -i(vcc)
print vmid vcoll vvb2 ic2 supply >> @RESULT@

* NOISE
noise v(rfout) vsrc lin 1 @FREQ@ @FREQ@
let inoise = inoise_spectrum
print inoise >> @RESULT@

* GAIN
* S21 is twice rfout over the source voltage with both ports at 50 ohm
ac lin 1 @FREQ@ @FREQ@
let s21 = 2 * v(rfout)
let s21_re = real(s21)
let s21_im = imag(s21)
print s21_re s21_im >> @RESULT@
echo "complete = 1" >> @RESULT@
.endc
.end
