maypole-ref power-up from a 10 ms supply ramp, code 8, 2 pF

.include ../spice/bgr_top.spice

* SUPPLY, LOAD AND PINS
Vdd vdd 0 PWL(0 0 10m {vdd})
Cload vref 0 2p
Rt3 vdd trim3 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xref vdd 0 trim0 trim1 trim2 trim3 vref bgr_top

.control
set num_threads=1
save v(vref) i(vdd) v(xref.vx) v(xref.va) v(xref.vbg)
* A 5 us step stopped on "Timestep too small" where the start-up lets go, at 1.37 V of vdd
* (tt, 27 C); 1 us steps pass it.
tran 1u 10.2m 0 1u uic
.include startup_check.ctl
let vref_peak_v = vecmax(v(vref))
echo "vout_slow_v = $&vout_v"
echo "vref_peak_v = $&vref_peak_v"
.endc

.end
