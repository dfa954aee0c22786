maypole-ref buffer loop gain, code 8, 2 pF load

* SUPPLY
Vdd vdd 0 {vdd}

* TRIM PINS AT CODE 8
* Plain dc levels: a transient form would start the pins at zero inside ngspice's fallback
* transient, which then solved code 0's point (ss_cold, 125 C).
Vtrim3 trim3_drive 0 {vdd}
Vtrim2 trim2_drive 0 0
Vtrim1 trim1_drive 0 0
Vtrim0 trim0_drive 0 0
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

* REFERENCE
* Wired as bgr_top, except that the buffer's fb comes from vref through the probe.
Xcore vdd 0 vgp va tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 vbg vx ib_ota ib_buf bgr_core
Xtrim vdd 0 trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 va vsel vsa bgr_trim
Xota vdd 0 vsel vsa vgp ib_ota run bgr_ota
Xbuf vdd 0 vbg loop_sense loop_drive ib_buf bgr_buffer
Xstart vdd 0 vgp vx va run bgr_startup

* WIRE LOADS OF THE TOP LEVEL
Xw_vgp vgp 0 cparasitic c=30f
Xw_vbg vbg 0 cparasitic c=20f
Xw_vref loop_sense 0 cparasitic c=40f
Xw_vsel vsel 0 cparasitic c=10f
Xw_vsa vsa 0 cparasitic c=10f
Xw_va va 0 cparasitic c=15f
Xw_ibota ib_ota 0 cparasitic c=10f
Xw_ibbuf ib_buf 0 cparasitic c=15f
Xw_run run 0 cparasitic c=15f

* OPERATING-POINT PROBES
Vprobe_tick probe_tick 0 dc 0 ac 1
Bprobe_vref probe_vref 0 V = v(loop_drive)*v(probe_tick)
Bprobe_vbg probe_vbg 0 V = v(vbg)*v(probe_tick)
Bprobe_sense probe_sense 0 V = (v(vx) - v(va))*v(probe_tick)

* BIAS-LINE INJECTION FOR AMPFIT.PY
Iamp_bias 0 ib_buf dc 0 ac 0

* ADC REFERENCE INPUT AND ITS ROUTING
* On the sense side of the cut, so that the drive side is the output stage alone for ampfit.py.
Cadc loop_sense 0 2p
Xw_adc loop_sense 0 cparasitic c=200f

* The core also balances with no current, and at ss, 27 C the solver lands on a dead state
* unless the amplifier nodes start near their working levels as well: every net inside the blocks
* starts from its level in a settled power-up at tt (typed out by sim/gen_nodeset.py).
.include op_nodeset_cells.inc
.nodeset v(run)={vdd} v(vgp)={vdd-1.1} v(va)=0.7 v(vsel)=0.7 v(vsa)=0.7 v(vbg)=0.9
.nodeset v(loop_drive)=0.9 v(loop_sense)=0.9

.control
.include op_fallback.ctl
set num_threads=1
.endc

.include loopgain.ctl

.control
* AMPLIFIER RESPONSE
* benches/ampfit.py solves the output stage from the three sweeps after the run.
set amp_name = buffer
set amp_stage = xbuf.stage1
set amp_bias = ib_buf
set amp_inject = iamp_bias
.include amp_sweeps.ctl
.endc

.end
