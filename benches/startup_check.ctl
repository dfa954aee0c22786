* final state of a start-up run: the reference is up, the npn conduct and the buffer balances,
* judged by op_check.ctl on the last point, or no figure at all
let check_points = 0
let check_points = length(v(vref))
if check_points < 3
  echo "start-up: no waveform"
  quit 1
end
let last = check_points - 1
let vout_v = v(vref)[last]
let idd_ua = -1e6*i(vdd)[last]
* The npn are judged by the sense, vx - va = (I_Q1 - 0.1 I) R2: about 0.27 V at 27 C and 0.16 V
* at -40 C in operation, -0.07 V with the npn off.
let op_vref = vout_v
let op_vbg = v(xref.vbg)[last]
let op_sense_mv = 1e3*(v(xref.vx)[last] - v(xref.va)[last])
.include op_check.ctl
