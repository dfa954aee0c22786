* drift at the code last solved: vref and vx - va over 27 to 125 C (15 points) into hot and
* hot_sense, and over 27 to -40 C (11 points) into cold and cold_sense, in the const plot. Each
* sweep must start at vout[best], the checked operating point at 27 C.
dc temp 27 125 7
set hot_plot = $curplot
dc temp 27 -40 -6.7
set cold_plot = $curplot
setplot const
let hot = {$hot_plot}.v(vref)
let cold = {$cold_plot}.v(vref)
* Device currents are not kept through a sweep, so the npn are judged by the sense: vx - va is
* 0.16 V or more in operation and -0.07 V with the npn off.
let hot_sense = {$hot_plot}.v(xref.vx) - {$hot_plot}.v(xref.va)
let cold_sense = {$cold_plot}.v(xref.vx) - {$cold_plot}.v(xref.va)
let hot_points = 0
let hot_points = length(hot)
let cold_points = 0
let cold_points = length(cold)
if hot_points <> 15
  echo "the sweep above 27 C stopped short"
  quit 1
end
if cold_points <> 11
  echo "the sweep below 27 C stopped short"
  quit 1
end
* A sweep solves its own first point. In one mismatch sample of 300 that point sat 81 mV off the
* checked one at 27 C and the sweep came back over several steps (doc/notes/mc-300.md); such a
* sweep is replaced by fresh operating points, which sweep_start.ctl then holds to the same test.
if abs(hot[0] - vout[best]) > 1e-3
  echo "the sweep above 27 C did not start at the checked operating point: fresh points instead"
  let sweep_from = 27
  let sweep_step = 7
  let sweep_count = 15
  .include temp_points.ctl
  let hot = sweep_v
  let hot_sense = sweep_sense
end
if abs(cold[0] - vout[best]) > 1e-3
  echo "the sweep below 27 C did not start at the checked operating point: fresh points instead"
  let sweep_from = 27
  let sweep_step = -6.7
  let sweep_count = 11
  .include temp_points.ctl
  let cold = sweep_v
  let cold_sense = sweep_sense
end
if vecmin(hot_sense) < 0.05
  echo "the npn turned off in the sweep above 27 C"
  quit 1
end
if vecmin(cold_sense) < 0.05
  echo "the npn turned off in the sweep below 27 C"
  quit 1
end
let sweep_ref = vout[best]
let sweep_v = hot
.include sweep_start.ctl
let sweep_v = cold
.include sweep_start.ctl
