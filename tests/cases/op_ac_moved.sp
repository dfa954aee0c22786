operating point of an ac analysis that lands away from the checked op (must fail)
* This deck must fail. The op finds vref at 0.9 V and passes op_check.ctl; the pin source then
* moves, so the ac analysis solves its own point with vref at 0.45 V, and op_ac.ctl must refuse
* the point that the analysis used.
V1 top 0 1.8
R1 top vref 1k
R2 vref 0 1k
Vbg vbg 0 0.9012
Vx vx 0 0.97
Va va 0 0.70
Vprobe_tick probe_tick 0 dc 0 ac 1
Bprobe_vref probe_vref 0 V = v(vref)*v(probe_tick)
Bprobe_vbg probe_vbg 0 V = v(vbg)*v(probe_tick)
Bprobe_sense probe_sense 0 V = (v(vx) - v(va))*v(probe_tick)
.control
op
let op_vref = v(vref)
let op_vbg = v(vbg)
let op_sense_mv = 1e3*(v(vx) - v(va))
.include ../../benches/op_check.ctl
alter v1 dc = 0.9
ac lin 1 1k 1k
set op_plot = $curplot
.include ../../benches/op_ac.ctl
echo "check ac_point_refused fail"
.endc
.end
