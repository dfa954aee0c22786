box TC on known values
V1 a 0 1
R1 a 0 1k
.control
op
let box_ref = 0.9
let box_sig = vector(4)
let box_sig[0] = 0.9
let box_sig[1] = 0.905
let box_sig[2] = 0.898
let box_sig[3] = 0.901
.include ../../benches/box_tc.ctl
let forward = tc_ppm
let box_sig[0] = 0.901
let box_sig[1] = 0.898
let box_sig[2] = 0.905
let box_sig[3] = 0.9
.include ../../benches/box_tc.ctl
if abs(forward - 47.138) < 0.01 & abs(tc_ppm - 47.138) < 0.01 & abs(vout_min_v - 0.898) < 1e-9 & abs(vout_max_v - 0.905) < 1e-9
  echo "check box_tc pass"
else
  echo "check box_tc fail"
end
.endc
.end
