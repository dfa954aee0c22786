start-up check on the last point of a settled transient
* vref 0.9 V, vbg 0.9 V, vx - va 0.27 V inside a block named xref; 100 uA from vdd
.subckt ref vdd vref
Rload vdd 0 33k
Vbg vbg 0 0.9
Vx vx 0 0.97
Va va 0 0.70
Rref vbg vref 1
Rgnd vref 0 1meg
.ends ref
Vdd vdd 0 3.3
Xref vdd vref ref
.control
tran 10n 2u
.include ../../benches/startup_check.ctl
if abs(vout_v - 0.9) < 1e-3
  echo "check vout pass"
else
  echo "check vout fail"
end
if abs(idd_ua - 100) < 1
  echo "check idd pass"
else
  echo "check idd fail"
end
.endc
.end
