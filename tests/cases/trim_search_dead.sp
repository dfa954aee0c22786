trim search with the npn off (must fail)
* The stand-in reference of trim_search_known.sp with a sense voltage vx - va of -40 mV, as with
* the npn off, so that the search must refuse its first point.
.subckt stand_core vx va
Vx vx 0 0.97
Va va 0 1.01
.ends stand_core

.subckt stand_top trim0 trim1 trim2 trim3 vref offset
Xcore vx va stand_core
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
