operating-point check at 0.77 V with a span of 6%, below 0.8325 times 0.94 (must fail)
V1 vref 0 0.77
R1 vref 0 1k
.control
op
let op_vref = v(vref)
let op_vbg = v(vref)
let op_sense_mv = 200
set op_trim_span = 0.06
.include ../../benches/op_check.ctl
echo "check span low pass"
.endc
.end
