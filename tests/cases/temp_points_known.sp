fresh operating points over temperature, a resistor of known drift
.subckt fake_ref
Vx vx 0 0.3
Va va 0 0.05
.ends fake_ref
I1 0 vref 1m
R1 vref 0 1k tc1=1e-3
Xref fake_ref
* the loop keeps its vectors in the const plot, as trim_tc does
.control
op
setplot const
let sweep_from = 27
let sweep_step = 7
let sweep_count = 3
.include ../../benches/temp_points.ctl
if abs(sweep_v[0] - 1.000) < 1e-6 & abs(sweep_v[1] - 1.007) < 1e-6 & abs(sweep_v[2] - 1.014) < 1e-6
  echo "check rising pass"
else
  echo "check rising fail"
end
if abs(sweep_sense[2] - 0.25) < 1e-9
  echo "check sense pass"
else
  echo "check sense fail"
end
let sweep_step = -6.7
let sweep_count = 2
.include ../../benches/temp_points.ctl
if abs(sweep_v[0] - 1.000) < 1e-6 & abs(sweep_v[1] - 0.9933) < 1e-6 & length(sweep_v) = 2
  echo "check falling pass"
else
  echo "check falling fail"
end
.endc
.end
