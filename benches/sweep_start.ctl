* A DC sweep solves its own first point. Refuses the sweep in sweep_v unless its first point lies
* within 1 mV of sweep_ref, the checked operating point at the same code and temperature
* (doc/notes/mc-300.md). Prints sweep_start_mv, the difference.
let sweep_points = 0
let sweep_points = length(sweep_v)
let sweep_check = 0
let sweep_check = sweep_ref
if sweep_points < 2
  echo "sweep start: no sweep"
  quit 1
end
if sweep_check <= 0
  echo "sweep start: no checked operating point"
  quit 1
end
let sweep_start_mv = 1e3*(sweep_v[0] - sweep_check)
echo "sweep start: first point $&sweep_start_mv mV from the checked operating point"
if abs(sweep_start_mv) > 1
  echo "sweep start: the sweep did not start at the checked operating point"
  quit 1
end
