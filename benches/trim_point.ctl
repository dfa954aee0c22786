* output and Q1 current at code search_code, kept in vout and iq1 of the const plot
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
let iq1[search_code] = {$point_plot}.@q.xref.xcore.xq1a.qnpn13g2[ic] + {$point_plot}.@q.xref.xcore.xq1b.qnpn13g2[ic] + {$point_plot}.@q.xref.xcore.xq1c.qnpn13g2[ic]
let point_v = vout[search_code]
let point_q1 = iq1[search_code]
echo "code $&search_code vref $&point_v V, Q1 $&point_q1 A"
if point_q1 < 1u
  echo "code $&search_code found the npn off"
  quit 1
end
