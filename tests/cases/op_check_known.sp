operating-point check on a working state, its balance read in both orders of vref and vbg
* vref 0.9 V, vbg 0.9012 V, vx - va 0.27 V: within the window, 1.2 mV off, npn on
V1 top 0 1.8
R1 top vref 1k
R2 vref 0 1k
V2 vbg 0 0.9012
V3 vx 0 0.97
V4 va 0 0.70
.control
op
let op_vref = v(vref)
let op_vbg = v(vbg)
let op_sense_mv = 1e3*(v(vx) - v(va))
.include ../../benches/op_check.ctl
* 1.2 mV off vbg, read back in both orders of vref and vbg
if abs(op_balance_mv - 1.2) < 0.01
  echo "check balance pass"
else
  echo "check balance fail"
end
let op_vbg = 0.8988
.include ../../benches/op_check.ctl
if abs(op_balance_mv - 1.2) < 0.01
  echo "check balance_swapped pass"
else
  echo "check balance_swapped fail"
end
.endc
.end
