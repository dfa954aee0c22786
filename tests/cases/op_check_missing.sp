operating-point check with no vx - va given (must fail)
V1 vref 0 0.9
R1 vref 0 1k
.control
op
let op_vref = v(vref)
let op_vbg = v(vref)
.include ../../benches/op_check.ctl
echo "check missing pass"
.endc
.end
