operating-point check at 0.83 V, balanced, npn on (must fail)
V1 vref 0 0.83
R1 vref 0 1k
.control
op
let op_vref = v(vref)
let op_vbg = v(vref)
let op_sense_mv = 200
.include ../../benches/op_check.ctl
echo "check low pass"
.endc
.end
