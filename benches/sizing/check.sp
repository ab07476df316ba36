* noise figure of @LABEL@ from swept source resistances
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

* SOURCE WITH +XOPT
vs1 s1 0 dc 0 ac 1
rs1 s1 n1 @R_START@ noisy=0
@SERIES_PLUS@
vbs1 vbias f1 0
lb1 f1 b1 @L_CHOKE@
x1 c1 b1 0 dut
vcs1 vcc g1 0
lc1 g1 c1 @L_CHOKE@
co1 c1 o1 @C_BLOCK@
ro1 o1 0 50 noisy=0

* SOURCE RESISTIVE
vs2 s2 0 dc 0 ac 1
rs2 s2 m2 @R_START@ noisy=0
cs2 m2 b2 @C_BLOCK@
vbs2 vbias f2 0
lb2 f2 b2 @L_CHOKE@
x2 c2 b2 0 dut
vcs2 vcc g2 0
lc2 g2 c2 @L_CHOKE@
co2 c2 o2 @C_BLOCK@
ro2 o2 0 50 noisy=0

* SOURCE WITH -XOPT
vs3 s3 0 dc 0 ac 1
rs3 s3 n3 @R_START@ noisy=0
@SERIES_MINUS@
vbs3 vbias f3 0
lb3 f3 b3 @L_CHOKE@
x3 c3 b3 0 dut
vcs3 vcc g3 0
lc3 g3 c3 @L_CHOKE@
co3 c3 o3 @C_BLOCK@
ro3 o3 0 50 noisy=0

.control
set num_threads=1
set sqrnoise
set numdgt=15
save vcs1#branch vcs2#branch vcs3#branch x1.xq1.t inoise_spectrum onoise_spectrum

@SEARCH@

* OPERATING POINT
let ic1 = i(vcs1)
let ic2 = i(vcs2)
let ic3 = i(vcs3)
let heating = v(x1.xq1.t)
print ic1 ic2 ic3 heating >> @RESULT@

* SWEEP
foreach resistance @R_LIST@
  alter rs1 = $resistance
  alter rs2 = $resistance
  alter rs3 = $resistance
  echo "source_resistance = $resistance" >> @RESULT@
  noise v(o1) vs1 lin 1 @FREQ@ @FREQ@
  let density_plus = inoise_spectrum
  print density_plus >> @RESULT@
  noise v(o2) vs2 lin 1 @FREQ@ @FREQ@
  let density_none = inoise_spectrum
  print density_none >> @RESULT@
  noise v(o3) vs3 lin 1 @FREQ@ @FREQ@
  let density_minus = inoise_spectrum
  print density_minus >> @RESULT@
end
echo "complete = 1" >> @RESULT@
.endc
.end
