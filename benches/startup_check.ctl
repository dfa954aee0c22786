* final state of a start-up run: the reference is up and the npn conduct, or no figure at all
let check_points = 0
let check_points = length(v(vref))
if check_points < 3
  echo "start-up: no waveform"
  quit 1
end
let last = check_points - 1
let vout_v = v(vref)[last]
* The npn are judged by the sense, vx - va = (I_Q1 - 0.1 I) R2: about 0.27 V at 27 C and 0.16 V
* at -40 C in operation, -0.07 V with the npn off; 50 mV means Q1 carries about 1.8 uA.
let sense_mv = 1e3*(v(xref.vx)[last] - v(xref.va)[last])
let idd_ua = -1e6*i(vdd)[last]
echo "start-up: vref $&vout_v V, vx - va $&sense_mv mV at the end"
if vout_v < 0.8325
  echo "start-up: stalled below the operating output"
  quit 1
end
if vout_v > 0.9675
  echo "start-up: stalled above the operating output"
  quit 1
end
if sense_mv < 50
  echo "start-up: the npn are off"
  quit 1
end
