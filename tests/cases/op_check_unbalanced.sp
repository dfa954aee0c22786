operating-point check with the buffer 10 mV off vbg (must fail)
V1 vref 0 0.9
R1 vref 0 1k
.control
op
let op_vref = v(vref)
let op_vbg = 0.91
let op_sense_mv = 200
.include ../../benches/op_check.ctl
echo "check unbalanced pass"
.endc
.end
