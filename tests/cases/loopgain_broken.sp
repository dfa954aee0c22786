loop-gain measurement with a garbled probe (must fail)
* This deck must fail: ngspice exits non-zero and prints no pm_deg or ugf_mhz.
* The known loop of loopgain_known.sp, with its sense side wired to a misspelt node, so the
* probe's loop_sense hangs on Vloop alone and the loop is open.

.param a0=1000 rdrive=2k rsense=8k rsecond=1k twopi=6.283185307179586
.param cfirst={1/(twopi*10k*(rdrive+rsense))} csecond={1/(twopi*10meg*rsecond)}

* LOOP
Eamp amp 0 0 fb {a0}
Rdrive amp loop_drive {rdrive}
Rsense loop_sens first {rsense}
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

.end
