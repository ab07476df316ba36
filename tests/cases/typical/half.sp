* two equal resistors, 1 V at vdd = 2 V
vdd top 0 {vdd}
r1 top out 1k
r2 out 0 1k
.control
op
let out_v = v(out)
echo "out_v = $&out_v"
.endc
.end
