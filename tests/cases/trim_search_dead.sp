trim search with the npn off (must fail)
* A stand-in reference whose output rises 6.9 mV a code from an offset, with npn units that carry a
* fixed 4 uA, so that the search's device probes exist. From 0.85 V the nearest code to 0.900 V is 7
* (0.8983 V, with code 8 at 0.9052 V); from 0.8535 V it is 7 again (0.9018 V, code 6 at 0.8949 V),
* which the search reaches from the other side.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ

.subckt stand_core
Iq q 0 -0.5u
XQ1a q q 0 0 npn13G2 selft=0
XQ1b q q 0 0 npn13G2 selft=0
XQ1c q q 0 0 npn13G2 selft=0
.ends stand_core

.subckt stand_top trim0 trim1 trim2 trim3 vref offset
Xcore stand_core
Bdac vref 0 V=v(offset) + 0.0069*(u(v(trim0)-1.65) + 2*u(v(trim1)-1.65) + 4*u(v(trim2)-1.65) + 8*u(v(trim3)-1.65))
.ends stand_top

Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Voffset offset 0 0.85
Xref trim0 trim1 trim2 trim3 vref offset stand_top
Rload vref 0 1meg

.control
setplot const
let supply = 3.3
.include ../../benches/trim_search.ctl
echo "code = $&best"
.endc
.end
