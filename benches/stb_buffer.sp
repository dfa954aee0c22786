maypole-ref buffer loop gain, code 8, 2 pF load

* MODELS AND CELLS FOR HAND RUNS
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param vdd=3.3
.options reltol=1e-4 method=gear rshunt=1e12
.include ../spice/bgr_core.spice
.include ../spice/bgr_trim.spice
.include ../spice/bgr_ota.spice
.include ../spice/bgr_buffer.spice
.include ../spice/bgr_startup.spice

* SUPPLY
Vdd vdd 0 {vdd}

* TRIM PINS AT CODE 8
* The operating point and the AC sweeps take the dc level. The 100 ns edge serves a transient.
Vtrim3 trim3_drive 0 dc {vdd} pwl(0 0 100n {vdd})
Vtrim2 trim2_drive 0 dc 0 pwl(0 0 100n 0)
Vtrim1 trim1_drive 0 dc 0 pwl(0 0 100n 0)
Vtrim0 trim0_drive 0 dc 0 pwl(0 0 100n 0)
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

* REFERENCE
* Wired as bgr_top, except that the buffer's fb comes from vref through the probe.
Xcore vdd 0 vgp va tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 vbg vx ib_ota ib_buf bgr_core
Xtrim vdd 0 trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 va vsel vsa bgr_trim
Xota vdd 0 vsel vsa vgp ib_ota run bgr_ota
Xbuf vdd 0 vbg loop_sense loop_drive ib_buf bgr_buffer
Xstart vdd 0 vgp vx va run bgr_startup

* WIRE LOADS OF THE TOP LEVEL
Xw_vgp vgp 0 cparasitic c=30f
Xw_vbg vbg 0 cparasitic c=20f
Xw_vref loop_drive 0 cparasitic c=40f
Xw_vsel vsel 0 cparasitic c=10f
Xw_vsa vsa 0 cparasitic c=10f
Xw_va va 0 cparasitic c=15f
Xw_ibota ib_ota 0 cparasitic c=10f
Xw_ibbuf ib_buf 0 cparasitic c=15f
Xw_run run 0 cparasitic c=15f

* ADC REFERENCE INPUT AND ITS ROUTING
Cadc loop_drive 0 2p
Xw_adc loop_drive 0 cparasitic c=200f

* The core also balances with no current, and at ss, 27 C the solver lands on a dead state
* unless the amplifier nodes start near their working levels as well: every net inside the blocks
* starts from its level in a settled power-up at tt (typed out by sim/gen_nodeset.py).
.include op_nodeset_cells.inc
.nodeset v(run)={vdd} v(vgp)={vdd-1.1} v(va)=0.7 v(vsel)=0.7 v(vsa)=0.7 v(vbg)=0.9
.nodeset v(loop_drive)=0.9 v(loop_sense)=0.9

.control
* An operating point that Newton, gmin and source stepping can't find falls back to a transient
* with the supply ramped over 10 us, as in startup; 300 us lets the start-up and both loops
* settle. With the supply switched on at once, that transient stopped on "Timestep too small".
optran 1 1 1 100n 300u 10u
set num_threads=1

* OPERATING POINT
* Every analysis below solves its own operating point again, from the same nodesets.
op

* REFUSE A STATE THAT IS NOT THE OPERATING ONE
let op_vref = v(loop_drive)
let op_vbg = v(vbg)
let op_sense_mv = 1e3*(v(vx) - v(va))
.include op_check.ctl

* ZERO AND SECOND POLE FROM THE OPERATING POINT
* fz = 1/(2 pi Cc (Rz - 1/gm2)) with Rz as the three units' small-signal resistance.
* fnd = gm2/(2 pi (CL + C1 (1 + CL/Cc))). CL is the load at vref and the output drains. C1 is
* the driver's gate and the drains on the first-stage node. The input device's gate on vref is
* left out, so fnd reads a little high. pm_deg is measured and needs none of this.
let gm2 = @n.xbuf.xdriver.nsg13_hv_nmos[gm]
let rz = @n.xbuf.xrz1.nr1[r_ac] + @n.xbuf.xrz2.nr1[r_ac] + @n.xbuf.xrz3.nr1[r_ac]
let cc = @c.xbuf.xcc.c1[capacitance]
let cload = @cadc[capacitance] + @c.xw_adc.c1[capacitance] + @c.xw_vref.c1[capacitance]
let cload = cload + @n.xbuf.xdriver.nsg13_hv_nmos[cjd] + @n.xbuf.xsource.nsg13_hv_pmos[cjd]
let cstage1 = @n.xbuf.xdriver.nsg13_hv_nmos[cgg]
let cstage1 = cstage1 + @n.xbuf.xin.nsg13_hv_pmos[cjd] + @n.xbuf.xin.nsg13_hv_pmos[cgdol]
let cstage1 = cstage1 + @n.xbuf.xmirror.nsg13_hv_nmos[cjd] + @n.xbuf.xmirror.nsg13_hv_nmos[cgdol]
let fz_hz = 1/(2*pi*cc*(rz - 1/gm2))
let fnd_hz = gm2/(2*pi*(cload + cstage1*(1 + cload/cc)))
let gm2_rz = gm2*rz
set buffer_fz_hz = "$&fz_hz"
set buffer_fnd_hz = "$&fnd_hz"
set buffer_gm2_rz = "$&gm2_rz"
.endc

.include loopgain.ctl

.control
let fz_ratio = $buffer_fz_hz/$loop_ugf_hz
let fnd_ratio = $buffer_fnd_hz/$loop_ugf_hz
let gm2_rz = $buffer_gm2_rz
print fz_ratio fnd_ratio gm2_rz
.endc

.end
