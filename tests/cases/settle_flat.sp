settling time of a waveform that never leaves its band (must fail)
V1 out 0 0.9
R1 out 0 1k
.control
tran 10n 5u
let settle_sig = v(out)
let settle_start = 0
.include ../../benches/settle.ctl
echo "t_settle_us = $&t_settle_us"
.endc
.end
