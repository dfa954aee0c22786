maypole-ref core loop OTA alone, open-loop DC gain from inp to out, 6.5 pF load

* SUPPLY, BIAS AND LOAD
Vdd vdd 0 {vdd}
Vrun run 0 {vdd}
Iib ib 0 dc 2.7u
Cload out 0 6.5p

* INPUTS
* inp carries the test signal at the core's input level. The output comes back to inn through
* a level shift and a 1 G, 1 F low-pass, which balances the pair at DC. The shift puts out one
* VSG (about 1 V) under vdd, as in the core.
Vinp inp 0 dc 0.68 ac 1
Vshift out fb dc {vdd - 1.68}
Rfb fb inn 1g
Cfb inn 0 1

Xota vdd 0 inp inn out ib run bgr_ota

* OPERATING-POINT PROBES
* Each is a net times the tick source (dc 0, ac 1), so that its ac value is the net's dc level
* at the point that the ac analysis solved for itself.
Vprobe_tick probe_tick 0 dc 0 ac 1
Bprobe_out probe_out 0 V = v(out)*v(probe_tick)
Bprobe_apart probe_apart 0 V = (v(inp) - v(inn))*v(probe_tick)
Bprobe_supply probe_supply 0 V = v(vdd)*v(probe_tick)

.nodeset v(out)={vdd - 1.0} v(fb)=0.68 v(inn)=0.68 v(ib)={vdd - 1.0}

.control
set num_threads=1

* The dominant pole lies below 0.1 Hz, where the low-pass still closes part of the loop, so
* the gain is taken as out over the voltage between the inputs.
ac dec 10 10u 1k

* OPERATING POINT
* No figure unless the pair balances and the output stands clear of both rails.
let out_dc = -1
let apart_mv = -1
let supply = -1
let out_dc = mean(real(v(probe_out)))
let apart_mv = 1e3*abs(mean(real(v(probe_apart))))
let supply = mean(real(v(probe_supply)))
echo "operating point: out $&out_dc V, inputs $&apart_mv mV apart, vdd $&supply V"
let working = 0
if apart_mv >= 0
  if apart_mv < 5
    if out_dc > 0.5
      if out_dc < supply - 0.3
        let working = 1
      end
    end
  end
end
if working = 0
  echo "operating point: pair not balanced or output at a rail, no figure printed"
  quit 1
end

* DC GAIN
* Two points a decade apart must agree, or the sweep has not reached the flat part.
let gain_diff = vdb(out) - db(v(inp) - v(inn))
let gain_low = 0
let gain_high = 0
meas ac gain_low find gain_diff at=100u
meas ac gain_high find gain_diff at=1m
if gain_low < 1
  echo "gain not measured, no figure printed"
  quit 1
end
if abs(gain_low - gain_high) > 0.1
  echo "gain still falls at 1 mHz, no figure printed"
  quit 1
end
let ota_gain_db = gain_low
print ota_gain_db
.endc

.end
