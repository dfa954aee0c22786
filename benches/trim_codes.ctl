* code nearest 0.900 V, steps and span, from vout (16 outputs at 27 C, code 0 first)
let trim_codes = 0
let trim_codes = length(vout)
if trim_codes <> 16
  echo "trim codes: need 16 outputs"
  quit 1
end

let trim_err = abs(vout - 0.9)
let best = 0
let trim_k = 1
while trim_k < 16
  if trim_err[trim_k] < trim_err[best]
    let best = trim_k
  end
  let trim_k = trim_k + 1
end

let trim_steps = vector(15)
let trim_k = 0
while trim_k < 15
  let trim_steps[trim_k] = 100*(vout[trim_k+1]/vout[trim_k] - 1)
  let trim_k = trim_k + 1
end
let trim_step_max_pct = vecmax(trim_steps)
let trim_step_min_pct = vecmin(trim_steps)
let trim_span_low_pct = 100*(1 - vout[0]/vout[8])
let trim_span_high_pct = 100*(vout[15]/vout[8] - 1)
