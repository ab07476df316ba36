* Q1 stage of the core with the cascode cut out, for the model
.include @HEADER@
.include @NETLIST@
.include @STAGE@

* Holding the HBT thermal nodes at first keeps Newton from a NaN temperature in the
* self-heating network
@NODESET@

vcc vcc 0 {vdd}
iref vcc ibias 100u
rload rfout 0 50

* TERMINALS HELD
* mid at its amplifier voltage, coll at the supply, in at ground
vmid mid 0 dc @VMID@ ac 0
vcoll coll 0 {vdd}
vin in 0 0

* EMITTER
* Le's series resistance keeps the amplifier's bias; the capacitor grounds the emitter at RF
vemit emit return 0
rle return 0 @RLE@
cbypass return 0 1

* BASE
* vrb reads the Rb feed, ibase drives the stage
vrb feed base 0
ibase 0 base dc 0 ac 1
cshort base short 1e-18
vshort short 0 0

xstage in emit coll rfout vcc ibias 0 mid vb2 tap 0 base feed fulnar_stage

.control
set num_threads=1
set numdgt=12

* OPERATING POINT
op
let ie1 = i(vemit)
let ib1 = i(vrb)
print ie1 ib1 >> @RESULT@

* H PARAMETERS
* The stage's current is what ibase delivers less what Cin and Rb take
ac lin 1 @FREQ@ @FREQ@
let stage = 1 + i(vrb) - i(vin)
let h11 = v(base) / stage
let h21 = -i(vmid) / stage
let y_cin = i(vin) / v(base)
let y_rb = -i(vrb) / v(base)
let h11_re = real(h11)
let h11_im = imag(h11)
let h21_re = real(h21)
let h21_im = imag(h21)
let y_cin_re = real(y_cin)
let y_cin_im = imag(y_cin)
let y_rb_re = real(y_rb)
let y_rb_im = imag(y_rb)
print h11_re h11_im h21_re h21_im y_cin_re y_cin_im y_rb_re y_rb_im >> @RESULT@

* REVERSE ADMITTANCE
* Base shorted at RF, mid driven
alter @ibase[acmag] = 0
alter cshort = 1
alter @vmid[acmag] = 1
ac lin 1 @FREQ@ @FREQ@
let y12 = -i(vshort)
let y12_re = real(y12)
let y12_im = imag(y12)
print y12_re y12_im >> @RESULT@
echo "complete = 1" >> @RESULT@
.endc
.end
