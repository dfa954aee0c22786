trim code pick, steps and span on known outputs
V1 a 0 1
R1 a 0 1k
.control
op

* RISING BY 7 MV
let vout = 0.85 + 0.007*vector(16)
.include ../../benches/trim_codes.ctl
* "<" would redirect in a let line, so the checks use lt
let ok = abs(best - 7) lt 0.5
let ok = ok and abs(trim_step_max_pct - 0.82353) lt 1e-3
let ok = ok and abs(trim_step_min_pct - 0.73840) lt 1e-3
let ok = ok and abs(trim_span_low_pct - 6.18102) lt 1e-3
let ok = ok and abs(trim_span_high_pct - 5.40839) lt 1e-3
if ok
  echo "check trim_codes_ramp pass"
else
  echo "check trim_codes_ramp fail"
end

* TWO CLOSE CANDIDATES, BOTH ORDERS
let vout = 0.5 + 0*vector(16)
let vout[3] = 0.8995
let vout[12] = 0.9004
.include ../../benches/trim_codes.ctl
let first = best
let vout[3] = 0.9004
let vout[12] = 0.8995
.include ../../benches/trim_codes.ctl
if abs(first - 12) < 0.5 & abs(best - 3) < 0.5
  echo "check trim_codes_order pass"
else
  echo "check trim_codes_order fail"
end

* SWAPPED PAIR
let vout = 0.85 + 0.007*vector(16)
let vout[1] = 0.864
let vout[2] = 0.857
.include ../../benches/trim_codes.ctl
if trim_step_min_pct < -0.7 & trim_step_min_pct > -0.9
  echo "check trim_codes_swap pass"
else
  echo "check trim_codes_swap fail"
end
.endc
.end
