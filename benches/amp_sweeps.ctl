* both sweeps of loopgain.ctl, kept for benches/ampfit.py as amp_v_NAME and amp_i_NAME
* The deck sets amp_name, the output stage's gate amp_stage and its bias gate amp_bias.
setplot $loop_vplot
let amp_ugf = 0*v(loop_drive) + $loop_ugf_hz
wrdata amp_v_$amp_name v(loop_drive) v(loop_sense) i(vloop) amp_ugf v($amp_stage) v($amp_bias)
setplot $loop_iplot
let amp_ugf = 0*v(loop_drive) + $loop_ugf_hz
wrdata amp_i_$amp_name v(loop_drive) v(loop_sense) i(vloop) amp_ugf v($amp_stage) v($amp_bias)
