* A fresh operating point at each of sweep_count temperatures, from sweep_from in steps of
* sweep_step, into sweep_v (vref) and sweep_sense (vx - va) of the const plot. For a DC sweep that
* did not start at the checked operating point (doc/notes/mc-300.md). Runs in the const plot and
* ends at 27 C.
let sweep_v = vector(sweep_count)
let sweep_sense = vector(sweep_count)
let sweep_k = 0
while sweep_k < sweep_count
  let sweep_t = sweep_from + sweep_k*sweep_step
  option temp = $&sweep_t
  op
  set sweep_plot = $curplot
  setplot const
  let sweep_v[sweep_k] = {$sweep_plot}.v(vref)
  let sweep_sense[sweep_k] = {$sweep_plot}.v(xref.vx) - {$sweep_plot}.v(xref.va)
  let sweep_k = sweep_k + 1
end
option temp = 27
