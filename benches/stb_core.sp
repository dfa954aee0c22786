maypole-ref core loop gain, cut at vgp, codes 0, 8 and 15, 2 pF load

* SUPPLY AND LOAD
Vdd vdd 0 {vdd}
Cload vref 0 2p

* TRIM PINS
* The control part sets the code by alterparam, which holds through the reset that loopgain.ctl
* does before each sweep. A transient form would start the pins at zero inside ngspice's
* fallback transient, which then solved code 0's point.
.param bit3=1 bit2=0 bit1=0 bit0=0
Vtrim3 trim3_drive 0 dc {bit3*vdd}
Vtrim2 trim2_drive 0 dc {bit2*vdd}
Vtrim1 trim1_drive 0 dc {bit1*vdd}
Vtrim0 trim0_drive 0 dc {bit0*vdd}
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

* REFERENCE
* Wired as bgr_top, except that the OTA drives loop_drive and the gate line is loop_sense.
* The core's mirror gates, the start-up pull-down and the gate-line wire load stay on
* loop_sense, so the probe sees the whole load of vgp.
Xcore vdd 0 loop_sense va tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 vbg vx ib_ota ib_buf bgr_core
Xtrim vdd 0 trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 va vsel vsa bgr_trim
Xota vdd 0 vsel vsa loop_drive ib_ota run bgr_ota
Xbuf vdd 0 vbg vref vref ib_buf bgr_buffer
Xstart vdd 0 loop_sense vx va run bgr_startup

* WIRE LOADS OF THE TOP LEVEL
Xw_vgp loop_sense 0 cparasitic c=30f
Xw_vbg vbg 0 cparasitic c=20f
Xw_vref vref 0 cparasitic c=40f
Xw_vsel vsel 0 cparasitic c=10f
Xw_vsa vsa 0 cparasitic c=10f
Xw_va va 0 cparasitic c=15f
Xw_ibota ib_ota 0 cparasitic c=10f
Xw_ibbuf ib_buf 0 cparasitic c=15f
Xw_run run 0 cparasitic c=15f

* BIAS-LINE INJECTION FOR AMPFIT.PY
Iamp_bias 0 ib_ota dc 0 ac 0

* OPERATING-POINT PROBES
Vprobe_tick probe_tick 0 dc 0 ac 1
Bprobe_vref probe_vref 0 V = v(vref)*v(probe_tick)
Bprobe_vbg probe_vbg 0 V = v(vbg)*v(probe_tick)
Bprobe_sense probe_sense 0 V = (v(vx) - v(va))*v(probe_tick)

* STARTING POINT
* The core also balances with no current. Every net inside the blocks starts Newton from its
* level in a settled power-up at tt (typed out by sim/gen_nodeset.py); the nets of this level
* are set here.
.include op_nodeset_cells.inc
.nodeset v(loop_sense)={vdd-1.0} v(loop_drive)={vdd-1.0} v(va)=0.68 v(vsel)=0.68 v(vsa)=0.68
.nodeset v(vbg)=0.9 v(vref)=0.9 v(ib_ota)={vdd-1.0} v(ib_buf)={vdd-1.0} v(vx)=1.05
.nodeset v(run)={vdd}

.control
set num_threads=1
.include op_fallback.ctl
* The dominant pole sits near 50 Hz, and loopgain.ctl wants a real gain at its first point.
set loop_fstart = 1
set loop_fstop = 100meg
* Codes 0 and 15 move vref by about 6% from code 8.
set op_trim_span = 0.06

foreach code 0 8 15

* CODE
  let bits = $code
  let b0 = bits - 2*floor(bits/2)
  let b1 = floor(bits/2) - 2*floor(bits/4)
  let b2 = floor(bits/4) - 2*floor(bits/8)
  let b3 = floor(bits/8)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  echo "code $code"
.endc

.include loopgain.ctl

.control
* AMPLIFIER RESPONSE
* benches/ampfit.py solves the OTA's output stage from the three sweeps after the run.
  set amp_name = code_$code
  set amp_stage = xota.x1
  set amp_bias = xota.vbn
  set amp_inject = iamp_bias
  .include amp_sweeps.ctl
end
.endc

.end
