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

* The core also balances with no current; start the gate line near its working level.
.nodeset v(xref.vgp)={vdd-1.1}

.control
set num_threads=1
setplot const
let supply = @vdd[dc]
let vout = vector(16)
let iq1 = vector(16)

* ALL CODES AT 27 C
option temp=27
let code = 0
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  alter vt0 dc = b0*supply
  alter vt1 dc = b1*supply
  alter vt2 dc = b2*supply
  alter vt3 dc = b3*supply
  op
  let vout[code] = v(vref)
  let current = @q.xref.xcore.xq1a.qnpn13g2[ic] + @q.xref.xcore.xq1b.qnpn13g2[ic] + @q.xref.xcore.xq1c.qnpn13g2[ic]
  let iq1[code] = current
  echo "code $&code vref $&v(vref) V, Q1 $&current A"
  let code = code + 1
end

* Results live in the const plot, which every later analysis can still read.
setplot const

* REFUSE A DEAD CORE
* A code whose npn carry less than 1 uA landed in the zero-current state; no figure is printed.
if vecmin(iq1) < 1u
  echo "a code found the npn off"
  quit 1
end

* CODE NEAREST 0.900 V, STEPS AND SPAN
.include trim_codes.ctl

* DRIFT AT THE CHOSEN CODE
let b0 = best - 2*floor(best/2)
let b1 = floor(best/2) - 2*floor(best/4)
let b2 = floor(best/4) - 2*floor(best/8)
let b3 = floor(best/8)
alter vt0 dc = b0*supply
alter vt1 dc = b1*supply
alter vt2 dc = b2*supply
alter vt3 dc = b3*supply
dc temp -40 125 5
let box_sig = v(vref)
let box_ref = vout[best]
.include box_tc.ctl
let vout_untrimmed_v = vout[8]
let iq1_ua = 1e6*iq1[best]
let code = best

echo "code = $&code"
echo "tc_ppm = $&tc_ppm"
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
echo "vout_untrimmed_v = $&vout_untrimmed_v"
echo "iq1_ua = $&iq1_ua"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_span_low_pct = $&trim_span_low_pct"
echo "trim_span_high_pct = $&trim_span_high_pct"
.endc

.end
