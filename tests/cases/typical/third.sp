* three equal resistors, 0.667 V at the lower tap at vdd = 2 V
vdd top 0 {vdd}
r1 top upper 1k
r2 upper out 1k
r3 out 0 1k
.control
op
let out_v = v(out)
echo "out_v = $&out_v"
.endc
.end
