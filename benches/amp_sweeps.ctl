* both sweeps of loopgain.ctl, kept for benches/ampfit.py as amp_v_NAME and amp_i_NAME
* The deck sets amp_name and the amplifier's input nets amp_plus and amp_minus beforehand.
setplot $loop_vplot
let amp_vd = v($amp_plus) - v($amp_minus)
let amp_ugf = 0*amp_vd + $loop_ugf_hz
wrdata amp_v_$amp_name v(loop_drive) v(loop_sense) amp_vd i(vloop) amp_ugf
setplot $loop_iplot
let amp_vd = v($amp_plus) - v($amp_minus)
let amp_ugf = 0*amp_vd + $loop_ugf_hz
wrdata amp_i_$amp_name v(loop_drive) v(loop_sense) amp_vd i(vloop) amp_ugf
