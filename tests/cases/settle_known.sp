settling time of a known RC step
Vstep in 0 PWL(0 0 2u 0 2.001u 0.9)
R1 in out 1k
C1 out 0 1n
.control
tran 10n 20u
let settle_sig = v(out)
let settle_start = 0
.include ../../benches/settle.ctl
let from_zero = t_settle_us
let settle_start = 1u
.include ../../benches/settle.ctl
if abs(from_zero - 6.606) < 0.05 & abs(t_settle_us - 5.606) < 0.05
  echo "check settle_rc pass"
else
  echo "check settle_rc fail"
end
.endc
.end
