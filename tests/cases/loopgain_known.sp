loop-gain measurement against a loop with a known gain
* T(f) = A0 / ((1 + jf/f1) (1 + jf/f2)), A0 = 1000, f1 = 10 kHz, f2 = 10 MHz.
* |T| = 1 where (1 + x/f1^2)(1 + x/f2^2) = A0^2 with x = f^2, the positive root of
* x^2/(f1 f2)^2 + x (1/f1^2 + 1/f2^2) + 1 - A0^2 = 0: f = 7.8615 MHz.
* PM = 180 - atan(f/f1) - atan(f/f2) = 51.90 deg.
* The cut sits inside the first RC, so both sides load it and both injections matter.

.param a0=1000 rdrive=2k rsense=8k rsecond=1k twopi=6.283185307179586
.param cfirst={1/(twopi*10k*(rdrive+rsense))} csecond={1/(twopi*10meg*rsecond)}

* LOOP
Eamp amp 0 0 fb {a0}
Rdrive amp loop_drive {rdrive}
Rsense loop_sense first {rsense}
Cfirst first 0 {cfirst}
Ebuf second_in 0 first 0 1
Rsecond second_in fb {rsecond}
Csecond fb 0 {csecond}

* OPERATING-POINT PROBES OF A WORKING REFERENCE
* vref 0.9 V, vbg 0.9012 V, vx - va 0.27 V, from sources that carry no signal of the loop
Vprobe_tick probe_tick 0 dc 0 ac 1
Vref_level ref_level 0 0.9
Vbg_level bg_level 0 0.9012
Vsense_level sense_level 0 0.27
Bprobe_vref probe_vref 0 V = v(ref_level)*v(probe_tick)
Bprobe_vbg probe_vbg 0 V = v(bg_level)*v(probe_tick)
Bprobe_sense probe_sense 0 V = v(sense_level)*v(probe_tick)

.include ../../benches/loopgain.ctl

.control
* CHECKS
let expect_ugf = 7.8615e6
let expect_pm = 51.90
let expect_dc = 1000
let ugf_error = abs($loop_ugf_hz/expect_ugf - 1)
let pm_error = abs($loop_pm_deg - expect_pm)
let dc_error = abs($loop_dc_gain/expect_dc - 1)
if ugf_error < 0.01
  echo check ugf pass
else
  echo check ugf fail
end
if pm_error < 0.5
  echo check pm pass
else
  echo check pm fail
end
if dc_error < 0.01
  echo check dc_gain pass
else
  echo check dc_gain fail
end
.endc

.end
