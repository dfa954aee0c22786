* box TC over -40 to 125 C of box_sig, referred to box_ref
let box_points = 0
let box_points = length(box_sig)
let box_scale = 0
let box_scale = box_ref
if box_points < 3
  echo "box TC: no temperature sweep"
  quit 1
end
if box_scale <= 0
  echo "box TC: no reference value"
  quit 1
end
let vout_min_v = vecmin(box_sig)
let vout_max_v = vecmax(box_sig)
let tc_ppm = 1e6*(vout_max_v - vout_min_v)/(box_scale*165)
