* operating point of a bench: the reference is up, the npn conduct and the buffer balances, or
* no figure at all. The bench sets op_vref, op_vbg and op_sense_mv (vx - va).
* The window is the output window of any corner at code 8, widened by op_trim_span (a fraction)
* where a bench sets another code; 50 mV of vx - va means Q1 carries about 1.8 uA, since
* vx - va = (I_Q1 - 0.1 I) R2.
let op_given = 0
let op_given = length(op_vref) + length(op_vbg) + length(op_sense_mv)
if op_given <> 3
  echo "operating point: vref, vbg or vx - va not given"
  quit 1
end
let op_balance_mv = 1e3*abs(op_vref - op_vbg)
echo "operating point: vref $&op_vref V, $&op_balance_mv mV off vbg, vx - va $&op_sense_mv mV"
let op_low = 0.8325
let op_high = 0.9675
if $?op_trim_span
  let op_low = 0.8325*(1 - $op_trim_span)
  let op_high = 0.9675*(1 + $op_trim_span)
end
let op_working = 0
if op_vref > op_low
  if op_vref < op_high
    if op_sense_mv > 50
      if op_balance_mv < 5
        let op_working = 1
      end
    end
  end
end
if op_working = 0
  echo "operating point: not the working state, no figures printed"
  quit 1
end
