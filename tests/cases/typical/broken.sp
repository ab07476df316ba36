* a resistor whose value ngspice cannot read
vdd top 0 {vdd}
r1 top out 1k
r2 out 0 undefined_value
.control
op
let out_v = v(out)
echo "out_v = $&out_v"
.endc
.end
