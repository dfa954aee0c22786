* output and npn sense at code search_code, kept in vout and sense of the const plot
* The npn are judged by net voltages, vx - va = (I_Q1 - 0.1 I) R2: about 0.27 V at 27 C in
* operation and -0.07 V with the npn off. Under 50 mV the point is refused.
let point_b0 = search_code - 2*floor(search_code/2)
let point_b1 = floor(search_code/2) - 2*floor(search_code/4)
let point_b2 = floor(search_code/4) - 2*floor(search_code/8)
let point_b3 = floor(search_code/8)
alter vt0 dc = point_b0*supply
alter vt1 dc = point_b1*supply
alter vt2 dc = point_b2*supply
alter vt3 dc = point_b3*supply
op
set point_plot = $curplot
setplot const
let vout[search_code] = {$point_plot}.v(vref)
let sense[search_code] = {$point_plot}.v(xref.vx) - {$point_plot}.v(xref.va)
let point_v = vout[search_code]
let point_sense_mv = 1e3*sense[search_code]
echo "code $&search_code vref $&point_v V, vx - va $&point_sense_mv mV"
if point_sense_mv < 50
  echo "code $&search_code found the npn off"
  quit 1
end
