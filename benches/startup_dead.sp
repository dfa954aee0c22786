maypole-ref release from the zero-current state, supply settled, code 8, 2 pF

.include ../spice/bgr_top.spice

* SUPPLY, LOAD AND PINS
Vdd vdd 0 {vdd}
Cload vref 0 2p
Rt3 vdd trim3 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k

Xref vdd 0 trim0 trim1 trim2 trim3 vref bgr_top

* HOLD
* The operating point has the gate line held at vdd, which keeps the mirror and both amplifiers
* off; it is let go at 20 us. The hold belongs to the testbench only.
* The hold is a 1 mS conductance faded out over 1 us; an abrupt switch stalls the time step.
Vhold hold 0 PWL(0 1 20u 1 21u 0)
Bhold xref.vgp vdd I=1m*v(hold)*(v(xref.vgp) - v(vdd))

.control
set num_threads=1
* An operating point that Newton, gmin and source stepping can't find falls back to a 300 us
* transient with the hold on.
optran 1 1 1 100n 300u 0
save v(vref) i(vdd) v(xref.vx) v(xref.va) v(xref.vbg)
tran 20n 120u 0 50n
.include startup_check.ctl
let settle_sig = v(vref)
let settle_start = 20u
.include settle.ctl
let vref_peak_v = vecmax(v(vref))
echo "vout_dead_v = $&vout_v"
echo "vref_peak_v = $&vref_peak_v"
echo "t_release_us = $&t_settle_us"
.endc

.end
