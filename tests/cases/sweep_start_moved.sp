sweep start 1.2 mV below the checked point (must fail)
V1 a 0 1
R1 a 0 1k
.control
op
let sweep_ref = 0.9
let sweep_v = vector(3)
let sweep_v[0] = 0.8988
let sweep_v[1] = 0.9
let sweep_v[2] = 0.9
.include ../../benches/sweep_start.ctl
echo "check none pass"
.endc
.end
