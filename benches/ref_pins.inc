* SUPPLY, LOAD AND PINS
Vdd vdd 0 {vdd}
Cload vref 0 2p
Vt0 s0 0 0
Vt1 s1 0 0
Vt2 s2 0 0
Vt3 s3 0 {vdd}
Rt0 s0 trim0 1k
Rt1 s1 trim1 1k
Rt2 s2 trim2 1k
Rt3 s3 trim3 1k

Xref vdd 0 trim0 trim1 trim2 trim3 vref bgr_top

.include op_nodeset.inc
.nodeset v(vref)=0.9
