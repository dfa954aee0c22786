* binary search for the code nearest 0.900 V at 27 C, on a rising output
* in: pin sources vt0 to vt3, supply, the output node vref; out: best, vout, sense (per code, -1 where
* not simulated). Each step sets the pins and solves a fresh operating point.
let vout = -1 + 0*vector(16)
let sense = -1 + 0*vector(16)
let search_low = 0
let search_high = 15
let search_steps = 0
while search_steps < 7
  if search_low >= search_high
    break
  end
  let search_code = floor((search_low + search_high)/2)
  .include trim_point.ctl
  if vout[search_code] < 0.9
    let search_low = search_code + 1
  else
    let search_high = search_code
  end
  let search_steps = search_steps + 1
end

* the crossing code and the one below it
let best = search_low
let search_code = search_low
if vout[search_code] < 0
  .include trim_point.ctl
end
if search_low > 0
  let search_code = search_low - 1
  if vout[search_code] < 0
    .include trim_point.ctl
  end
  if abs(vout[search_code] - 0.9) < abs(vout[best] - 0.9)
    let best = search_code
  end
end
