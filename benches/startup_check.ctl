* final state of a start-up run: the reference is up and the npn conduct, or no figure at all
let check_points = 0
let check_points = length(v(vref))
if check_points < 3
  echo "start-up: no waveform"
  quit 1
end
let last = check_points - 1
let vout_v = v(vref)[last]
let iq1 = @q.xref.xcore.xq1a.qnpn13g2[ic] + @q.xref.xcore.xq1b.qnpn13g2[ic] + @q.xref.xcore.xq1c.qnpn13g2[ic]
let iq1_ua = 1e6*iq1[last]
let idd_ua = -1e6*i(vdd)[last]
echo "start-up: vref $&vout_v V, Q1 $&iq1_ua uA at the end"
if vout_v < 0.8325
  echo "start-up: stalled below the operating output"
  quit 1
end
if vout_v > 0.9675
  echo "start-up: stalled above the operating output"
  quit 1
end
if iq1_ua < 1
  echo "start-up: the npn are off"
  quit 1
end
