* LOOP-GAIN PROBE
* Double injection after Tian et al., "Striving for small-signal stability" (IEEE Circuits and
* Devices Magazine, 2001), with the two results joined in Middlebrook's form.
* A deck cuts its loop at one node and names the two sides:
*   loop_drive  the side driven by the amplifier's output
*   loop_sense  the side that feeds back to its input
* and carries the operating-point probes of op_ac.ctl, then includes this file, for example
*   Xbuf vdd 0 vbg loop_sense loop_drive ib_buf bgr_buffer
*   .include loopgain.ctl
* Vloop ties the two sides at DC, so the loop stays closed for the operating point.
* The control part prints pm_deg and ugf_mhz, and leaves loop_ugf_hz, loop_pm_deg and
* loop_dc_gain as variables for later control blocks, with the current-injection sweep as
* the current plot. Set loop_fstart and loop_fstop beforehand to move the sweep (10 Hz to
* 10 GHz otherwise). Each sweep solves its own operating point from a reset circuit, so that
* the second starts as the first did (doc/notes/bench-operating-point.md), and each is held to
* op_check.ctl. A deck that changes values between sweeps sets them by alterparam, which the
* reset keeps. It quits with exit code 1, and prints no figure, when either point is not the
* working one, the probe gives no data, the loop is not closed, or the gain never crosses 1.
* Last, it writes the complex gain against frequency to loop_gain_buffer, or to
* loop_gain_core_code_N where the deck sets code.
Vloop loop_sense loop_drive dc 0 ac 1
Iloop 0 loop_drive dc 0 ac 0

.control
if $?loop_fstart = 0
  set loop_fstart = 10
end
if $?loop_fstop = 0
  set loop_fstop = 10g
end

* VOLTAGE INJECTION
reset
alter vloop acmag=1
alter iloop acmag=0
ac dec 50 $loop_fstart $loop_fstop
set loop_vplot = $curplot
set op_plot = $curplot
.include op_ac.ctl

* CURRENT INJECTION
reset
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 $loop_fstart $loop_fstop
set loop_iplot = $curplot
set op_plot = $curplot
.include op_ac.ctl

* LOOP GAIN
* Tv = -v(drive)/v(sense) with v(sense) = v(drive) + 1, Ti = -(1 + i)/i with i the current
* through Vloop, and T = (Tv Ti - 1)/(Tv + Ti + 2). A missing probe leaves loop_gain scalar.
let loop_gain = 0
let loop_vdrive = {$loop_vplot}.v(loop_drive)
let loop_ivsrc = i(vloop)
let loop_tv = -loop_vdrive/(loop_vdrive+1)
let loop_ti = -(1+loop_ivsrc)/loop_ivsrc
let loop_gain = (loop_tv*loop_ti-1)/(loop_tv+loop_ti+2)
if length(loop_gain) < 2
  echo "loop gain: the probe gave no data, no figures printed"
  quit 1
end

* REFUSE A LOOP THAT IS NOT CLOSED
* Negative feedback shows as a real, positive gain well above 1 at the first frequency.
* A probe with its sides swapped or left open gives a gain below 1 or of the wrong sign.
* Every test is written so that a NaN fails it.
let loop_dc = real(loop_gain[0])
let loop_ok = 0
if loop_dc > 10
  let loop_ok = 1
end
if loop_ok = 0
  echo "loop gain: low-frequency gain $&loop_dc is not that of a closed negative-feedback loop"
  quit 1
end

* CROSSOVER AND MARGIN
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let loop_ugf_hz = -1
meas ac loop_ugf_hz when loop_mag=1 fall=1
let loop_ok = 0
if loop_ugf_hz > 0
  let loop_ok = 1
end
if loop_ok = 0
  echo "loop gain: no unity crossing in the sweep"
  quit 1
end
let loop_phase_ugf = 1e30
meas ac loop_phase_ugf find loop_phase at=loop_ugf_hz
let pm_deg = 180+loop_phase_ugf
let ugf_mhz = loop_ugf_hz/1e6
let loop_ok = 0
if abs(pm_deg) < 360
  let loop_ok = 1
end
if loop_ok = 0
  echo "loop gain: no phase at the crossing"
  quit 1
end
print pm_deg ugf_mhz
set loop_ugf_hz = "$&loop_ugf_hz"
set loop_pm_deg = "$&pm_deg"
set loop_dc_gain = "$&loop_dc"

* CURVE FOR SIM/PLOTS.PY
* stb_core.sp runs this file once per trim code, inside a foreach over code, so each code
* writes a file of its own.
if $?code
  wrdata loop_gain_core_code_$code loop_gain
else
  wrdata loop_gain_buffer loop_gain
end
.endc
