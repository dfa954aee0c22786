maypole-ref output at all 16 trim codes, 27 C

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

* EVERY CODE
let vout = -1 + 0*vector(16)
let sense = -1 + 0*vector(16)
let search_code = 0
while search_code < 16
  .include trim_point.ctl
  let search_code = search_code + 1
end

* STEPS AND SPAN
.include trim_codes.ctl
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_span_low_pct = $&trim_span_low_pct"
echo "trim_span_high_pct = $&trim_span_high_pct"
.endc

.end
