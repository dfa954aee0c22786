maypole-ref supply rejection at 1 kHz, code 8, 2 pF load

.include ../spice/bgr_top.spice

* SUPPLY AND LOAD
Vdd vdd 0 dc {vdd} ac 1
Cload vref 0 2p

* TRIM PINS AT CODE 8
Rtrim3 vdd trim3 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

Xref vdd 0 trim0 trim1 trim2 trim3 vref bgr_top

* OPERATING-POINT PROBES
Vprobe_tick probe_tick 0 dc 0 ac 1
Bprobe_vref probe_vref 0 V = v(vref)*v(probe_tick)
Bprobe_vbg probe_vbg 0 V = v(xref.vbg)*v(probe_tick)
Bprobe_sense probe_sense 0 V = (v(xref.vx) - v(xref.va))*v(probe_tick)

* The core also balances with no current at all. Every net starts Newton from its level in a
* settled power-up at tt (typed out by sim/gen_nodeset.py), which keeps it off that state.
.include op_nodeset.inc
.nodeset v(vref)=0.9

.control
set num_threads=1
.include op_fallback.ctl

* SUPPLY TO OUTPUT AND CORE
* The ac analysis solves its own operating point, and that point is the one judged.
ac lin 1 1k 1k
set op_plot = $curplot
.include op_ac.ctl
let psrr_1k_db = -db(v(vref) / v(vdd))
let psrr_core_1k_db = -db(v(xref.vbg) / v(vdd))
print psrr_1k_db psrr_core_1k_db

* REJECTION CURVE
* A sweep of its own for sim/plots.py, after the figures above. It solves the same operating
* point, and the script holds its 1 kHz point to psrr_1k_db.
ac dec 20 1 100meg
let supply_gain = v(vref)/v(vdd)
wrdata psrr_sweep supply_gain
.endc

.end
