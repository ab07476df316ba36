* one npn13G2 Nx=10 at the cascode's bias, for the model

.include @HEADER@

* Holding the HBT thermal nodes at first keeps Newton from a NaN temperature in the
* self-heating network
@NODESET@

* BIAS
* The current source sets Ic, and the choke feeds the base from the collector a fixed Vcb lower.
* The substrate sits as far below the emitter as it does in the core.
icol 0 supply dc @IC2@
cbypass supply 0 1
vmeter supply collector dc 0 ac 0
vfeed supply feed dc @VCB@
lchoke feed base 1
vsub substrate 0 @VSUB@
xq collector base 0 substrate npn13G2 Nx=10

* BASE DRIVE
ibase 0 base dc 0 ac 1
cbase base short 1e-18
vshort short 0 0

.control
set num_threads=1
set numdgt=12

* OPERATING POINT
op
let ic = i(vmeter)
let ib = i(vfeed)
print ic ib >> @RESULT@

* H PARAMETERS
ac lin 1 @FREQ@ @FREQ@
let h11_re = real(v(base))
let h11_im = imag(v(base))
let h21_re = real(i(vmeter))
let h21_im = imag(i(vmeter))
print h11_re h11_im h21_re h21_im >> @RESULT@

* OUTPUT ADMITTANCE
* Base grounded at RF, collector driven through the meter
alter @ibase[acmag] = 0
alter cbase = 1
alter @vmeter[acmag] = 1
ac lin 1 @FREQ@ @FREQ@
let y22 = i(vmeter) / (-1)
let y12 = i(vshort)
let y22_re = real(y22)
let y22_im = imag(y22)
let y12_re = real(y12)
let y12_im = imag(y12)
print y22_re y22_im y12_re y12_im >> @RESULT@
echo "complete = 1" >> @RESULT@
.endc
.end
