maypole-ref power-up from a 10 us supply ramp, code 8, 2 pF

.include ../spice/bgr_top.spice

* SUPPLY, LOAD AND PINS
Vdd vdd 0 PWL(0 0 10u {vdd})
Cload vref 0 2p
Rt3 vdd trim3 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xref vdd 0 trim0 trim1 trim2 trim3 vref bgr_top

.control
set num_threads=1
save v(vdd) v(vref) i(vdd) v(xref.vx) v(xref.va) v(xref.vbg)
tran 20n 100u 0 50n uic
.include startup_check.ctl
let settle_sig = v(vref)
let settle_start = 0
.include settle.ctl
let vref_peak_v = vecmax(v(vref))

echo "t_settle_us = $&t_settle_us"
echo "vout_v = $&vout_v"
echo "idd_ua = $&idd_ua"
echo "vref_peak_v = $&vref_peak_v"

* WAVEFORMS FOR SIM/PLOTS.PY
wrdata startup_wave v(vdd) v(vref)
.endc

.end
