sweep start with no checked operating point (must fail)
V1 a 0 1
R1 a 0 1k
.control
op
let sweep_v = vector(3)
let sweep_v[0] = 0.9
.include ../../benches/sweep_start.ctl
echo "check none pass"
.endc
.end
