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
let search_code = best
.include trim_point.ctl
.include drift.ctl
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

* DRIFT CURVES
* For sim/plots.py, the judged hot and cold against the temperatures of their sweeps. Fresh
* points in drift.ctl are solved at the same temperatures.
setplot $hot_plot
let drift_vref = const.hot
wrdata drift_hot drift_vref
setplot $cold_plot
let drift_vref = const.cold
wrdata drift_cold drift_vref
.endc

.end
