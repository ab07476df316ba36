* noise parameters and h21 of @LABEL@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib @HBT_LIB@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib @CAP_LIB@
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib @RES_LIB@
.temp @TEMP@
* KLU has no noise analysis
.options sparse
* Holding the thermal nodes at first keeps Newton from a NaN temperature
* in the self-heating network at 85 C.
@NODESET@

.subckt dut c b e
@DUT@
.ends dut

* BIAS
vbias vbias 0 @VBE_START@
vcc vcc 0 @VCE@

* SOURCE SHORTED
vs1 s1 0 dc 0 ac 1
cs1 s1 b1 @C_BLOCK@
vbs1 vbias f1 0
lb1 f1 b1 @L_CHOKE@
x1 c1 b1 0 dut
vcs1 vcc g1 0
lc1 g1 c1 @L_CHOKE@
co1 c1 o1 @C_BLOCK@
ro1 o1 0 50 noisy=0

* SOURCE OPEN
* The large shunt gives the current source node a DC path.
is2 0 s2 dc 0 ac 1
rs2 s2 0 @R_SHUNT@ noisy=0
cs2 s2 b2 @C_BLOCK@
vbs2 vbias f2 0
lb2 f2 b2 @L_CHOKE@
x2 c2 b2 0 dut
vcs2 vcc g2 0
lc2 g2 c2 @L_CHOKE@
co2 c2 o2 @C_BLOCK@
ro2 o2 0 50 noisy=0

* SOURCE RESISTIVE
vs3 s3 0 dc 0 ac 1
rs3 s3 m3 @R_SOURCE@ noisy=0
cs3 m3 b3 @C_BLOCK@
vbs3 vbias f3 0
lb3 f3 b3 @L_CHOKE@
x3 c3 b3 0 dut
vcs3 vcc g3 0
lc3 g3 c3 @L_CHOKE@
co3 c3 o3 @C_BLOCK@
ro3 o3 0 50 noisy=0

* SOURCE INDUCTIVE
vs4 s4 0 dc 0 ac 1
ls4 s4 m4 @L_SOURCE@
cs4 m4 b4 @C_BLOCK@
vbs4 vbias f4 0
lb4 f4 b4 @L_CHOKE@
x4 c4 b4 0 dut
vcs4 vcc g4 0
lc4 g4 c4 @L_CHOKE@
co4 c4 o4 @C_BLOCK@
ro4 o4 0 50 noisy=0

* H21 AND H11 WITH COLLECTOR SHORTED
is5 0 s5 dc 0 ac 1
rs5 s5 0 @R_SHUNT@ noisy=0
cs5 s5 m5 @C_BLOCK@
vbs5 vbias f5 0
lb5 f5 m5 @L_CHOKE@
vbb5 m5 b5 0
x5 c5 b5 0 dut
vcs5 vcc c5 0

* Y12 WITH BASE SHORTED
vbs6 vbias f6 0
lb6 f6 b6 @L_CHOKE@
cb6 b6 m6 @C_BLOCK@
vbb6 m6 0 0
x6 c6 b6 0 dut
vcs6 vcc c6 dc 0 ac 1

.control
set num_threads=1
set sqrnoise
set numdgt=15
save vcs1#branch vcs2#branch vcs3#branch vcs4#branch vcs5#branch vcs6#branch vbs1#branch vbb5#branch vbb6#branch v(b5) x1.xq1.t inoise_spectrum onoise_spectrum

@SEARCH@

* OPERATING POINT
let ic1 = i(vcs1)
let ic2 = i(vcs2)
let ic3 = i(vcs3)
let ic4 = i(vcs4)
let ic5 = i(vcs5)
let ic6 = i(vcs6)
let ib1 = i(vbs1)
let ib5 = i(vbb5)
let heating = v(x1.xq1.t)
print ic1 ic2 ic3 ic4 ic5 ic6 ib1 ib5 heating >> @RESULT@

* NOISE
noise v(o1) vs1 lin 1 @FREQ@ @FREQ@
let density_short = inoise_spectrum
print density_short >> @RESULT@
noise v(o2) is2 lin 1 @FREQ@ @FREQ@
let density_open = inoise_spectrum
print density_open >> @RESULT@
noise v(o3) vs3 lin 1 @FREQ@ @FREQ@
let density_resistive = inoise_spectrum
print density_resistive >> @RESULT@
noise v(o4) vs4 lin 1 @FREQ@ @FREQ@
let density_inductive = inoise_spectrum
print density_inductive >> @RESULT@

* H21, H11 AND Y12
ac lin 1 @FREQ@ @FREQ@
let h21 = i(vcs5)/i(vbb5)
let h21_re = real(h21)
let h21_im = imag(h21)
let h11 = v(b5)/i(vbb5)
let h11_re = real(h11)
let h11_im = imag(h11)
* The collector of copy 6 sits at -1 V, and its base current returns through vbb6
let y12 = i(vbb6)
let y12_re = real(y12)
let y12_im = imag(y12)
print h21_re h21_im h11_re h11_im y12_re y12_im >> @RESULT@
echo "complete = 1" >> @RESULT@
.endc
.end
