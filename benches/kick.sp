maypole-ref buffer settling after a 100 fC kick into the 2 pF load

.include ../spice/bgr_top.spice

* SUPPLY
Vdd vdd 0 {vdd}

* TRIM PINS AT CODE 8
* The drivers hold code 8 through the whole run, so that only the kick moves vref.
Vtrim3 trim3_drive 0 pwl(0 {vdd} 1u {vdd})
Vtrim2 trim2_drive 0 pwl(0 0 1u 0)
Vtrim1 trim1_drive 0 pwl(0 0 1u 0)
Vtrim0 trim0_drive 0 pwl(0 0 1u 0)
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

Xref vdd 0 trim0 trim1 trim2 trim3 vref bgr_top

* ADC REFERENCE INPUT AND ITS ROUTING
Cadc vref 0 2p
Xw_adc vref 0 cparasitic c=200f

* KICK
* 10 uA for 9 ns plus two 1 ns edges is 100 fC, into vref at 5 us. The transient solves its
* own operating point, and where ngspice gets there by its transient fallback, vref still
* moves by about 0.2 mV over the first 3 us. The kick waits for that to die out.
Ikick 0 vref pulse(0 10u 5u 1n 1n 9n 1)

* The core also balances with no current, and at ss, 27 C the solver lands on a dead state
* unless the amplifier nodes start near their working levels as well: every net starts from its
* level in a settled power-up at tt (typed out by sim/gen_nodeset.py).
.include op_nodeset.inc
.nodeset v(vref)=0.9

.control
.include op_fallback.ctl
set num_threads=1
save v(vref) v(xref.vbg) v(xref.vx) v(xref.va)

* KICK RUN
tran 1n 6.2u

* SETTLED VALUE AND ERROR
* The kick is measured against vref just before it. A reference that still moves by more
* than 20 uV in the 1 us before the kick was not settled, and gets no figure.
meas tran vref_early find v(vref) at=4u
meas tran vref_settled find v(vref) at=5u
meas tran vref_after find v(vref) at=6u

* REFUSE A STATE THAT IS NOT THE OPERATING ONE
* The transient solves its own operating point, so the state just before the kick is judged.
meas tran op_vref find v(vref) at=5u
meas tran op_vbg find v(xref.vbg) at=5u
meas tran op_vx find v(xref.vx) at=5u
meas tran op_va find v(xref.va) at=5u
let op_sense_mv = 1e3*(op_vx - op_va)
.include op_check.ctl
let drift_mv = 1000*abs(vref_settled - vref_early)
let settled = 0
if drift_mv < 0.02
  let settled = 1
end
if settled = 0
  echo "vref moved $&drift_mv mV before the kick, no figure printed"
  quit 1
end
let err_1us_mv = 1000*abs(vref_after - vref_settled)
print err_1us_mv
.endc

.end
