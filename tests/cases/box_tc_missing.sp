box TC with no sweep (must fail)
V1 a 0 1
R1 a 0 1k
.control
op
let box_ref = 0.9
.include ../../benches/box_tc.ctl
echo "tc_ppm = $&tc_ppm"
.endc
.end
