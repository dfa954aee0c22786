maypole-ref trim at 27 C and temperature drift

.include ../spice/bgr_top.spice

* SUPPLY, LOAD AND PINS
Vdd vdd 0 {vdd}
Cload vref 0 2p
Vt0 s0 0 0
Vt1 s1 0 0
Vt2 s2 0 0
Vt3 s3 0 {vdd}
Rt0 s0 trim0 1k
Rt1 s1 trim1 1k
Rt2 s2 trim2 1k
Rt3 s3 trim3 1k

Xref vdd 0 trim0 trim1 trim2 trim3 vref bgr_top

* The core also balances with no current. Every net starts Newton from its level in a settled
* power-up at tt (typed out by sim/gen_nodeset.py).
.include op_nodeset.inc
.nodeset v(vref)=0.9

.control
set num_threads=1
.include op_fallback.ctl
setplot const
let supply = @vdd[dc]

* TRIM AT 27 C
option temp=27
.include trim_search.ctl
let search_code = 8
if vout[8] < 0
  .include trim_point.ctl
end

* DRIFT AT THE CHOSEN CODE
* Both sweeps start from 27 C, 15 points up to 125 C and 11 down to -40 C.
let search_code = best
.include trim_point.ctl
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
if abs(hot[0] - vout[best]) > 0.2e-3
  echo "the sweep above 27 C did not start at the checked operating point: fresh points instead"
  let sweep_from = 27
  let sweep_step = 7
  let sweep_count = 15
  .include temp_points.ctl
  let hot = sweep_v
  let hot_sense = sweep_sense
end
if abs(cold[0] - vout[best]) > 0.2e-3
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
let box_sig = vector(4)
let box_sig[0] = vecmin(hot)
let box_sig[1] = vecmax(hot)
let box_sig[2] = vecmin(cold)
let box_sig[3] = vecmax(cold)
let box_ref = vout[best]
.include box_tc.ctl
let vout_untrimmed_v = vout[8]
let sense_mv = 1e3*sense[best]

echo "code = $&best"
echo "tc_ppm = $&tc_ppm"
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
echo "vout_untrimmed_v = $&vout_untrimmed_v"
echo "sense_mv = $&sense_mv"
.endc

.end
