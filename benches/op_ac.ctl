* operating point that an ac analysis solved for itself, read from plot op_plot
* The deck carries three probes, each a net times the tick source (dc 0, ac 1), so that the ac
* value of a probe is its net's dc level at the point that this analysis used:
*   Vprobe_tick probe_tick 0 dc 0 ac 1
*   Bprobe_vref probe_vref 0 V = v(vref)*v(probe_tick)
*   Bprobe_vbg probe_vbg 0 V = v(xref.vbg)*v(probe_tick)
*   Bprobe_sense probe_sense 0 V = (v(xref.vx) - v(xref.va))*v(probe_tick)
* Every point of a probe holds the same level; the mean also serves a one-point sweep.
* An earlier op says nothing about that point, since every analysis solves its own.
let op_vref = -1
let op_vbg = -1
let op_sense_mv = -1
let op_vref = mean(real({$op_plot}.v(probe_vref)))
let op_vbg = mean(real({$op_plot}.v(probe_vbg)))
let op_sense_mv = 1e3*mean(real({$op_plot}.v(probe_sense)))
.include op_check.ctl
