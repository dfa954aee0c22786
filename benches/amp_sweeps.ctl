* the sweeps of loopgain.ctl and a third one, kept for benches/ampfit.py as amp_v_NAME,
* amp_i_NAME and amp_b_NAME
* The deck sets amp_name, the output stage's gate amp_stage and its bias gate amp_bias, and
* carries a current source amp_inject (dc 0, ac 0) into the bias line.
setplot $loop_vplot
let amp_ugf = 0*v(loop_drive) + $loop_ugf_hz
wrdata amp_v_$amp_name v(loop_drive) v(loop_sense) i(vloop) amp_ugf v($amp_stage) v($amp_bias)
setplot $loop_iplot
let amp_ugf = 0*v(loop_drive) + $loop_ugf_hz
wrdata amp_i_$amp_name v(loop_drive) v(loop_sense) i(vloop) amp_ugf v($amp_stage) v($amp_bias)

* BIAS INJECTION
* The loop's two sweeps can't tell the bias gate's path from the stage gate's, since the
* bias follows the loop too (in the core through va); a current into the bias line is the
* third excitation.
reset
alter vloop acmag=0
alter iloop acmag=0
alter $amp_inject acmag=1
ac dec 50 $loop_fstart $loop_fstop
set op_plot = $curplot
.include op_ac.ctl
let amp_ugf = 0*v(loop_drive) + $loop_ugf_hz
wrdata amp_b_$amp_name v(loop_drive) v(loop_sense) i(vloop) amp_ugf v($amp_stage) v($amp_bias)
