maypole-ref core loop gain, cut at vgp, codes 0, 8 and 15, 2 pF load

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

* SUPPLY AND LOAD
Vdd vdd 0 {vdd}
Cload vref 0 2p

* TRIM PINS
* The dc value sets the code for the operating point; the control part alters it with the
* 100 ns edge of each source.
Vtrim3 trim3_drive 0 dc {vdd} pwl(0 0 100n {vdd})
Vtrim2 trim2_drive 0 dc 0 pwl(0 0 100n 0)
Vtrim1 trim1_drive 0 dc 0 pwl(0 0 100n 0)
Vtrim0 trim0_drive 0 dc 0 pwl(0 0 100n 0)
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

* REFERENCE
* Wired as bgr_top, except that the OTA drives loop_drive and the gate line is loop_sense.
* The core's mirror gates, the start-up pull-down and the gate-line wire load stay on
* loop_sense, so the probe sees the whole load of vgp.
Xcore vdd 0 loop_sense va tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 vbg vx ib_ota ib_buf bgr_core
Xtrim vdd 0 trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 va vsel vsa bgr_trim
Xota vdd 0 vsel vsa loop_drive ib_ota run bgr_ota
Xbuf vdd 0 vbg vref vref ib_buf bgr_buffer
Xstart vdd 0 loop_sense vx va run bgr_startup

* WIRE LOADS OF THE TOP LEVEL
Xw_vgp loop_sense 0 cparasitic c=30f
Xw_vbg vbg 0 cparasitic c=20f
Xw_vref vref 0 cparasitic c=40f
Xw_vsel vsel 0 cparasitic c=10f
Xw_vsa vsa 0 cparasitic c=10f
Xw_va va 0 cparasitic c=15f
Xw_ibota ib_ota 0 cparasitic c=10f
Xw_ibbuf ib_buf 0 cparasitic c=15f
Xw_run run 0 cparasitic c=15f

* STARTING POINT
* The core also balances with no current. Every net inside the blocks starts Newton from its
* level in a settled power-up at tt (typed out by sim/gen_nodeset.py); the nets of this level
* are set here.
.include op_nodeset_cells.inc
.nodeset v(loop_sense)={vdd-1.0} v(loop_drive)={vdd-1.0} v(va)=0.68 v(vsel)=0.68 v(vsa)=0.68
.nodeset v(vbg)=0.9 v(vref)=0.9 v(ib_ota)={vdd-1.0} v(ib_buf)={vdd-1.0} v(vx)=1.05
.nodeset v(run)={vdd}

.control
set num_threads=1
* An operating point that Newton, gmin and source stepping can't find falls back to a transient
* with the supply ramped over 10 us, as in startup; 300 us lets the start-up and both loops
* settle.
optran 1 1 1 100n 300u 10u
* The dominant pole sits near 50 Hz, and loopgain.ctl wants a real gain at its first point.
set loop_fstart = 1
set loop_fstop = 100meg
let supply = @vdd[dc]

foreach code 0 8 15

* CODE
  let bits = $code
  let b0 = bits - 2*floor(bits/2)
  let b1 = floor(bits/2) - 2*floor(bits/4)
  let b2 = floor(bits/4) - 2*floor(bits/8)
  let b3 = floor(bits/8)
  let level0 = b0*supply
  let level1 = b1*supply
  let level2 = b2*supply
  let level3 = b3*supply
  alter vtrim0 dc = level0
  alter vtrim1 dc = level1
  alter vtrim2 dc = level2
  alter vtrim3 dc = level3
  alter @vtrim0[pwl] = [ 0 0 100n $&level0 ]
  alter @vtrim1[pwl] = [ 0 0 100n $&level1 ]
  alter @vtrim2[pwl] = [ 0 0 100n $&level2 ]
  alter @vtrim3[pwl] = [ 0 0 100n $&level3 ]

* OPERATING POINT
  op

* REFUSE A DEAD CORE
* No figure is printed unless vbg is up and Q1 conducts, and the exit code voids the run.
  let vbg_dc = v(vbg)
  let iq1 = @q.xcore.xq1a.qnpn13g2[ic] + @q.xcore.xq1b.qnpn13g2[ic] + @q.xcore.xq1c.qnpn13g2[ic]
  let iq1_ua = 1e6*iq1
  echo "code $code operating point: vbg $&vbg_dc V, Q1 $&iq1_ua uA"
  let working = 0
  if vbg_dc > 0.8
    if vbg_dc < 1.0
      if iq1_ua > 1
        let working = 1
      end
    end
  end
  if working = 0
    echo "vbg outside 0.8 to 1.0 V or Q1 under 1 uA, no figures printed"
    quit 1
  end

* ZERO FROM THE OPERATING POINT
* fz = 1/(2 pi Cc (Rz - 1/gm2)), gm2 of the output device and Rz as the small-signal sum of
* its eleven rppd units.
  let gm2 = @n.xota.xmo.nsg13_hv_pmos[gm]
  let rz = @n.xota.xrz0.nr1[r_ac] + @n.xota.xrz1.nr1[r_ac] + @n.xota.xrz2.nr1[r_ac]
  let rz = rz + @n.xota.xrz3.nr1[r_ac] + @n.xota.xrz4.nr1[r_ac] + @n.xota.xrz5.nr1[r_ac]
  let rz = rz + @n.xota.xrz6.nr1[r_ac] + @n.xota.xrz7.nr1[r_ac] + @n.xota.xrz8.nr1[r_ac]
  let rz = rz + @n.xota.xrz9.nr1[r_ac] + @n.xota.xrz10.nr1[r_ac]
  let cc = @c.xota.xcc.c1[capacitance]
  let fz_hz = 1/(2*pi*cc*(rz - 1/gm2))
  set core_gm2 = "$&gm2"
  set core_fz_hz = "$&fz_hz"
.endc

.include loopgain.ctl

.control
* SECOND POLE
* fnd = gm2/(2 pi CL), with CL measured: the imaginary part of the core side's admittance
* at the crossover, from the current-injection sweep that loopgain.ctl leaves current.
  let load_y = imag(-i(vloop)/v(loop_sense))
  let load_b = 0
  meas ac load_b find load_y at=$loop_ugf_hz
  let cl = load_b/(2*pi*$loop_ugf_hz)
  if cl < 1e-13
    echo "load on vgp not measured, no figures printed"
    quit 1
  end
  let fnd_hz = $core_gm2/(2*pi*cl)
  let fz_ratio = $core_fz_hz/$loop_ugf_hz
  let fnd_ratio = fnd_hz/$loop_ugf_hz
  let cl_pf = 1e12*cl
  echo "code $code load on vgp: $&cl_pf pF"
  print fz_ratio fnd_ratio
end
.endc

.end
