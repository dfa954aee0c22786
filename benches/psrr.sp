maypole-ref supply rejection at 1 kHz, code 8, 2 pF load

* MODELS FOR HAND RUNS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param vdd=3.3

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

* The core also balances with no current at all. Every net starts Newton from its level in a
* settled power-up at tt (typed out by sim/gen_nodeset.py), which keeps it off that state.
.include op_nodeset.inc
.nodeset v(vref)=0.9

.control
set num_threads=1
* An operating point that Newton, gmin and source stepping can't find falls back to a transient
* with the supply ramped over 10 us, as in startup; 300 us lets the start-up and both loops
* settle. With the supply switched on at once, that transient stopped on "Timestep too small".
optran 1 1 1 100n 300u 10u
op
* REFUSE A STATE THAT IS NOT THE OPERATING ONE
let op_vref = v(vref)
let op_vbg = v(xref.vbg)
let op_sense_mv = 1e3*(v(xref.vx) - v(xref.va))
.include op_check.ctl

* SUPPLY TO OUTPUT AND CORE
ac lin 1 1k 1k
let psrr_1k_db = -db(v(vref) / v(vdd))
let psrr_core_1k_db = -db(v(xref.vbg) / v(vdd))
print psrr_1k_db psrr_core_1k_db
.endc

.end
