operating point read back from an ac analysis
* vref 0.9 V, vbg 0.9012 V, vx - va 0.27 V at the point that the ac analysis solves; the op
* before it sits elsewhere (vref 0.6 V) and must not be what is read
V1 top 0 1.2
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
alter v1 dc = 1.8
ac lin 3 1k 100k
set op_plot = $curplot
.include ../../benches/op_ac.ctl
if abs(op_vref - 0.9) < 1e-6
  echo "check vref pass"
else
  echo "check vref fail"
end
if abs(op_vbg - 0.9012) < 1e-6
  echo "check vbg pass"
else
  echo "check vbg fail"
end
if abs(op_sense_mv - 270) < 1e-3
  echo "check sense pass"
else
  echo "check sense fail"
end
.endc
.end
