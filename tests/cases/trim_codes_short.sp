trim code pick with 15 outputs (must fail)
V1 a 0 1
R1 a 0 1k
.control
op
let vout = 0.85 + 0.007*vector(15)
.include ../../benches/trim_codes.ctl
echo "trim_step_max_pct = $&trim_step_max_pct"
.endc
.end
