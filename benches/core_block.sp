bgr_core alone: vbg where tap8 balances va, gate line driven from the bench

.include ../spice/bgr_core.spice

* SUPPLY AND GATE LINE
* The amplifier bias outputs go straight to vdd, in place of the amplifiers' PMOS diodes.
Vdd vdd 0 {vdd}
Vsg vdd vgp 1.0
Xcore vdd 0 vgp va tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 vbg vx vdd vdd bgr_core

* STARTING POINT
* Levels of the working point at tt, 27 C, for the first point of the sweep, which would
* otherwise start Newton from the zero-current state.
.nodeset v(va)=0.67 v(vx)=0.93 v(vbg)=0.89 v(xcore.vb)=0.69 v(xcore.vc)=0.62 v(xcore.xs)=1.03
.nodeset v(xcore.vcp)={vdd-1.87} v(xcore.vcn)={vdd-1.52} v(xcore.vbn)=0.78 v(xcore.qo)=0.82
.nodeset v(xcore.qb)=0.82 v(xcore.p1)={vdd-0.61} v(xcore.p2)={vdd-0.61} v(xcore.p3)={vdd-0.61}
.nodeset v(xcore.p4)={vdd-0.61}

.control
set num_threads=1
let vsg_balance = -1
let sense_mv = -1

* BALANCE
* The loop amplifier raises vgp while tap8 is above va, so the working point is where
* tap8 - va first falls through zero as the gate is released from a high current. With the npn
* off, tap8 and va sit within a microvolt of each other, so a crossing there is refused by the
* sense check below. Between 10 mV steps vbg is read by linear interpolation.
dc Vsg 1.3 0.8 -10m
meas dc vsg_balance when v(tap8)=v(va) fall=1
if vsg_balance < 0
  echo "core_block: tap8 never falls through va, no figure printed"
  quit 1
end
let sense = 1e3*(v(vx) - v(va))
meas dc sense_mv find sense at=$&vsg_balance
if sense_mv < 50
  echo "core_block: the npn are off at the balance (vx - va $&sense_mv mV), no figure printed"
  quit 1
end

meas dc vbg_v find v(vbg) at=$&vsg_balance
.endc

.end
