* time from settle_start until settle_sig stays within 1% of its last value
let settle_points = 0
let settle_points = length(settle_sig)
if settle_points < 3
  echo "settling: no waveform"
  quit 1
end
let settle_final = settle_sig[settle_points - 1]
let settle_dev = abs(settle_sig/settle_final - 1)
let settle_last = -1
meas tran settle_last when settle_dev=0.01 cross=last
if settle_last < 0
  echo "settling: the waveform never crosses its 1% band"
  quit 1
end
let t_settle_us = 1e6*(settle_last - settle_start)
