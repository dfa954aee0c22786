start-up check on a transient that ends with the npn off (must fail)
* vref 0.9 V and balanced, but vx - va is -70 mV
.subckt ref vdd vref
Rload vdd 0 33k
Vbg vbg 0 0.9
Vx vx 0 0.63
Va va 0 0.70
Rref vbg vref 1
Rgnd vref 0 1meg
.ends ref
Vdd vdd 0 3.3
Xref vdd vref ref
.control
tran 10n 2u
.include ../../benches/startup_check.ctl
echo "check npn_off pass"
.endc
.end
