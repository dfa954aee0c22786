maypole-ref against its model: trimmed drift and line regulation

.include ../spice/bgr_top.spice

.include ref_pins.inc

.control
set num_threads=1
.include op_fallback.ctl
setplot const
let supply = @vdd[dc]

* TRIM AT 27 C
option temp=27
.include trim_search.ctl

* DRIFT AT THE CHOSEN CODE
let search_code = best
.include trim_point.ctl
.include drift.ctl
let point_k = 0
while point_k < 15
  let point_t = 27 + 7*point_k
  let point_v = hot[point_k]
  echo "point $&point_t $&best $&point_v"
  let point_k = point_k + 1
end
let point_k = 1
while point_k < 11
  let point_t = 27 - 6.7*point_k
  let point_v = cold[point_k]
  echo "point $&point_t $&best $&point_v"
  let point_k = point_k + 1
end

* SUPPLY AT THE CHOSEN CODE
* The pins stay at their levels for the corner's supply while vdd falls below it.
let search_code = best
.include trim_point.ctl
dc vdd $&supply 1.2 -0.02
set line_plot = $curplot
setplot const
let line_v = {$line_plot}.v(vref)
let line_vdd = {$line_plot}.v(vdd)
let sweep_ref = vout[best]
let sweep_v = line_v
.include sweep_start.ctl
let line_points = length(line_v)
if line_points < 6
  echo "the supply sweep stopped short"
  quit 1
end
let line_v_per_v = (line_v[0] - line_v[5])/(line_vdd[0] - line_vdd[5])
echo "line_v_per_v = $&line_v_per_v"
let line_k = 0
while line_k < line_points - 1
  if abs(line_v[line_k + 1]/line_v[0] - 1) > 0.01
    break
  end
  let line_k = line_k + 1
end
if line_k >= line_points - 1
  echo "the output stayed within 1% down to the end of the supply sweep"
  quit 1
end
let vdd_on_v = line_vdd[line_k]
echo "vdd_on_v = $&vdd_on_v"

echo "code = $&best"
.endc

.end
