* passive surroundings of the two stages, the cascode cut out, for the model
.include @HEADER@
.include @NETLIST@
.include @STAGE@

* Holding the HBT thermal nodes at first keeps Newton from a NaN temperature in the
* self-heating network
@NODESET@

vcc vcc 0 {vdd}
iref vcc ibias 100u

* COILS AND PORTS
* The source and load are those of the amplifier with no signal
xlg rfin in coil l=@LG@
xle emit 0 coil l=@LE@
xlc vcc coll coil l=@LC@
rsrc rfin 0 50
rload rfout 0 50

* PROBES
* One source at a time carries the AC excitation
vmid mid 0 dc @VMID@ ac 1
ivb2 0 vb2 dc 0 ac 0
icoll 0 coll dc 0 ac 0

xstage in emit coll rfout vcc ibias 0 mid vb2 tap 0 base base fulnar_stage

.control
set num_threads=1
set numdgt=12
op

* MID ADMITTANCE
ac lin 1 @FREQ@ @FREQ@
let y_mid = -i(vmid)
let y_mid_re = real(y_mid)
let y_mid_im = imag(y_mid)
print y_mid_re y_mid_im >> @RESULT@

* CASCODE BASE NODE
alter @vmid[acmag] = 0
alter @ivb2[acmag] = 1
ac lin 1 @FREQ@ @FREQ@
let z_vb2_re = real(v(vb2))
let z_vb2_im = imag(v(vb2))
print z_vb2_re z_vb2_im >> @RESULT@

* COLLECTOR LOAD
alter @ivb2[acmag] = 0
alter @icoll[acmag] = 1
ac lin 1 @FREQ@ @FREQ@
let z_transfer_re = real(v(rfout))
let z_transfer_im = imag(v(rfout))
print z_transfer_re z_transfer_im >> @RESULT@

* OUTPUT NETWORK OPEN
* Without the load only the tank's own losses are left at coll
alter rload = 1e12
ac lin 1 @FREQ@ @FREQ@
let y_output = 1 / v(coll)
let y_output_re = real(y_output)
let y_output_im = imag(y_output)
print y_output_re y_output_im >> @RESULT@
echo "complete = 1" >> @RESULT@
.endc
.end
