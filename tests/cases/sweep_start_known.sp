sweep start within 1 mV, both signs
V1 a 0 1
R1 a 0 1k
.control
op
let sweep_ref = 0.9
let sweep_v = vector(3)
let sweep_v[0] = 0.9008
let sweep_v[1] = 0.95
let sweep_v[2] = 0.85
.include ../../benches/sweep_start.ctl
if abs(sweep_start_mv - 0.8) < 1e-6
  echo "check above pass"
else
  echo "check above fail"
end
let sweep_v[0] = 0.8992
.include ../../benches/sweep_start.ctl
if abs(sweep_start_mv + 0.8) < 1e-6
  echo "check below pass"
else
  echo "check below fail"
end
.endc
.end
