trim search on a known 16-code transfer
* A stand-in reference whose output rises 6.9 mV a code from an offset, with a sense voltage
* vx - va of 0.27 V, as in operation. From 0.85 V the nearest code to 0.900 V is 7
* (0.8983 V, with code 8 at 0.9052 V); from 0.8535 V it is 7 again (0.9018 V, code 6 at 0.8949 V),
* which the search reaches from the other side.
.subckt stand_core vx va
Vx vx 0 0.97
Va va 0 0.70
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

* RISING TRANSFER
.include ../../benches/trim_search.ctl
let rising_best = best
let rising_points = 0
let code = 0
while code < 16
  if vout[code] > 0
    let rising_points = rising_points + 1
  end
  let code = code + 1
end

* CROSSING FROM THE OTHER SIDE
alter voffset dc = 0.8535
.include ../../benches/trim_search.ctl
let shifted_best = best
let shifted_low = vout[6]

if abs(rising_best - 7) < 0.5 & rising_points < 7
  echo "check trim_search_rising pass"
else
  echo "check trim_search_rising fail"
end
if abs(shifted_best - 7) < 0.5 & abs(shifted_low - 0.8949) < 1e-4
  echo "check trim_search_shifted pass"
else
  echo "check trim_search_shifted fail"
end
.endc
.end
