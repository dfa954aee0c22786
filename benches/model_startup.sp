maypole-ref power-up for the model's start-up delay, 10 us ramp, code 8

.include ../spice/bgr_top.spice

Vdd vdd 0 PWL(0 0 10u {vdd})
Cload vref 0 2p
Rt3 vdd trim3 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xref vdd 0 trim0 trim1 trim2 trim3 vref bgr_top

.control
set num_threads=1
option temp=27
save v(vref) v(vdd) i(vdd) v(xref.vx) v(xref.va) v(xref.vbg)
tran 20n 100u 0 50n uic
.include startup_check.ctl
let settle_sig = v(vref)
let settle_start = 0
.include settle.ctl

let t_settle_s = 1e-6*t_settle_us
echo "t_settle_s = $&t_settle_s"
.endc

.end
