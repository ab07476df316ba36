* fulnar core mirror ratio bench

* POWER-UP
* The same ramps as the function bench: vcc first, then the 100 uA reference
vcc vcc 0 pwl(0 0 100n {vdd})
iref vcc feed pwl(0 0 300n 0 310n 100u)
vref feed ibias 0

* COIL TERMINALS RETURNED
* The emitter source reads Q1's emitter current, which is Ic1 and Q1's base current
vemit emit 0 0
rload rfout 0 50

xdut 0 emit vcc rfout vcc ibias 0 mid vb2 tap 0 fulnar_core

.control
set num_threads=1
tran 1n 1500n 0 1n
meas tran first_emitter find i(vemit) at=1400n
meas tran first_reference find i(vref) at=1400n
meas tran second_emitter find i(vemit) at=1450n
meas tran second_reference find i(vref) at=1450n
let first = first_emitter / first_reference
let second = second_emitter / second_reference

* SETTLED READ
* Two reads 50 ns apart must agree within 0.5 percent, else no figure is printed and the row fails
let drift = abs(second - first) / abs(second)
if drift le 0.005
  echo "ic1_over_iref = $&second"
else
  echo "core.sp: not settled, the two reads differ by $&drift"
end
.endc
.end
