operating-point check with the npn off at the right output (must fail)
* vref 0.9 V and balanced, but vx - va is -70 mV: the npn-off state
V1 vref 0 0.9
R1 vref 0 1k
.control
op
let op_vref = v(vref)
let op_vbg = v(vref)
let op_sense_mv = -70
.include ../../benches/op_check.ctl
echo "check npn_off pass"
.endc
.end
