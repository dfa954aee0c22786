maypole-ref model parameters from block runs

* NPN13G2 AND RPPD UNITS
Inpn 0 qc 1.43u
Xnpn qc qc 0 0 npn13G2 selft=0
* an eighth of it, about Q2's unit current
Inpn_low 0 ql 0.17875u
Xnpn_low ql ql 0 0 npn13G2 selft=0
Ires 0 ra 10u
Xres ra 0 0 rppd w=1u l=9.4u b=0

* PTAT BIAS
* Q1's unit current, 1.43 uA at 27 C, and the amplifiers' bias npn on its VBE as in the core.
* Their collectors sit at 0.9 V, where the core's cascodes hold them, and a current-controlled
* source hands the current on: at the 2.3 V of the bias diodes the npn13G2 avalanches and its
* base current turns round.
Bbias 0 qb I = 1.43u*(temper + 273.15)/300.15
Xbias qb qb 0 0 npn13G2 selft=0
Vbase qb base 0
Vdd vdd 0 {vdd}

* CORE OTA
* inn sits at Q1's VBE, and a gain of 1/100 from the output back to inp closes the loop with
* the output one volt below vdd, so inp - inn is the offset at the working point.
Xqota1 col_ota base 0 0 npn13G2 selft=0
Xqota2 col_ota base 0 0 npn13G2 selft=0
Vcol_ota col_ota 0 0.9
Fota ib_ota 0 Vcol_ota -1
Einn inn 0 qb 0 1
Einp inp inn vgp_set out 0.01
Vvgp vgp_set vdd -1
Vrun run 0 {vdd}
Xota vdd 0 inp inn out ib_ota run bgr_ota
Cout out 0 6.5p

* BUFFER
* input from 0.9 V through R3's 75 kOhm; the loop is broken at fb for AC and closed at DC
Xqbuf1 col_buf base 0 0 npn13G2 selft=0
Xqbuf2 col_buf base 0 0 npn13G2 selft=0
Vcol_buf col_buf 0 0.9
Fbuf ib_buf 0 Vcol_buf -1
Vbg bg 0 0.9
Rbg bg in 75k
Xbuf vdd 0 in fb out_buf ib_buf bgr_buffer
Lbreak out_buf fb 1e6
Cinject fb inject 1
Vinject inject 0 dc 0 ac 1
Cload out_buf 0 2p

* CORE MIRROR
* the core alone with its gate line driven from the bench, as in core_block.sp
Vsg vdd c_vgp 1.0
Xcore vdd 0 c_vgp c_va c_tap0 c_tap1 c_tap2 c_tap3 c_tap4 c_tap5 c_tap6 c_tap7 c_tap8 c_tap9
+ c_tap10 c_tap11 c_tap12 c_tap13 c_tap14 c_tap15 c_vbg c_vx vdd vdd bgr_core
.nodeset v(c_va)=0.67 v(c_vx)=0.93 v(c_vbg)=0.89 v(xcore.vb)=0.69 v(xcore.vc)=0.62 v(xcore.xs)=1.03
.nodeset v(xcore.vcp)={vdd-1.87} v(xcore.vcn)={vdd-1.52} v(xcore.vbn)=0.78 v(xcore.qo)=0.82
.nodeset v(xcore.qb)=0.82 v(xcore.p1)={vdd-0.61} v(xcore.p2)={vdd-0.61} v(xcore.p3)={vdd-0.61}
.nodeset v(xcore.p4)={vdd-0.61}

.control
set num_threads=1
foreach point_t -40 27 125
  option temp = $point_t
  op
  let r_unit = v(ra)/10u
  let vos_ota = v(inp) - v(inn)
  let vos_buf = v(out_buf) - v(in)
  let ib_bias = i(vbase)
  echo "block $point_t vbe $&v(qc) vbe_low $&v(ql) r_unit $&r_unit vos_ota $&vos_ota vos_buf $&vos_buf ib_bias $&ib_bias"
end

* MIRROR RATIO
* where tap8 balances va as the gate is released (core_block.sp), from nets in units of rppd:
* I3 = vbg/30.2 against I2 = vb/35 + (vb - vc)/(7.25 || 199.98)
option temp = 27
dc vsg 1.3 0.8 -10m
meas dc vsg_balance when v(c_tap8)=v(c_va) fall=1
let mirror = (v(c_vbg)/30.2)/(v(xcore.vb)/35 + (v(xcore.vb) - v(xcore.vc))*(7.25 + 199.983333)/(7.25*199.983333))
meas dc mirror_ratio find mirror at=$&vsg_balance
let core_sense = v(c_vx) - v(c_va)
meas dc sense_v find core_sense at=$&vsg_balance
echo "block mirror $&mirror_ratio sense $&sense_v"
option temp = 27
ac dec 50 10k 1g
let loop_gain = -v(out_buf)/v(fb)
let loop_mag = abs(loop_gain)
meas ac ugf when loop_mag=1 fall=1
let loop_phase = 180*cph(loop_gain)/pi
meas ac loop_phase_ugf find loop_phase when loop_mag=1 fall=1
let pm = 180 + loop_phase_ugf
echo "block loop ugf $&ugf pm $&pm"
.endc
.end
