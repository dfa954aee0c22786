sweep start 81 mV above the checked point, as a real sweep did (must fail)
V1 a 0 1
R1 a 0 1k
.control
op
let sweep_ref = 0.9021
let sweep_v = vector(2)
let sweep_v[0] = 0.9828
let sweep_v[1] = 0.8997
.include ../../benches/sweep_start.ctl
echo "check none pass"
.endc
.end
