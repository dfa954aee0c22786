* maypole-ref top level

.subckt bgr_top vdd vss trim0 trim1 trim2 trim3 vref
Xcore vdd vss vgp va tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 vbg vx ib_ota ib_buf bgr_core
Xtrim vdd vss trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 va vsel vsa bgr_trim
Xota vdd vss vsel vsa vgp ib_ota run bgr_ota
Xbuf vdd vss vbg vref vref ib_buf bgr_buffer
Xstart vdd vss vgp vx va run bgr_startup

* ESTIMATED WIRE LOADS
Xw_vgp vgp vss cparasitic c=30f
Xw_vbg vbg vss cparasitic c=20f
Xw_vref vref vss cparasitic c=40f
Xw_vsel vsel vss cparasitic c=10f
Xw_vsa vsa vss cparasitic c=10f
Xw_va va vss cparasitic c=15f
Xw_ibota ib_ota vss cparasitic c=10f
Xw_ibbuf ib_buf vss cparasitic c=15f
Xw_run run vss cparasitic c=15f
.ends bgr_top
