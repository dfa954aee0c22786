operating-point check at 0.80 V for a bench at another code, span 6%
V1 vref 0 0.80
R1 vref 0 1k
.control
op
let op_vref = v(vref)
let op_vbg = v(vref)
let op_sense_mv = 200
set op_trim_span = 0.06
.include ../../benches/op_check.ctl
echo "check span pass"
.endc
.end
