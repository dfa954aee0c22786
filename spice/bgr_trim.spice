.subckt bgr_trim vdd vss trim0 trim1 trim2 trim3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 va vsel vsa

* PIN PULLS
* Each pull mirrors one bias leg, about 0.13 uA (0.25 uA at ff, 3.6 V, -40 C). A 0.3/10 device
* gated at a rail draws 18 uA there, so a rail-gated pull would need a stack of about 70.
Xbias_p pull_p pull_p vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1     ; pull-up mirror diode
Xlimit1 limit1 vss pull_p vdd sg13_hv_pmos w=0.3u l=10u ng=1     ; 40 um stack sets the leg current
Xlimit2 limit2 vss limit1 vdd sg13_hv_pmos w=0.3u l=10u ng=1
Xlimit3 limit3 vss limit2 vdd sg13_hv_pmos w=0.3u l=10u ng=1
Xlimit4 pull_n vss limit3 vdd sg13_hv_pmos w=0.3u l=10u ng=1
Xbias_n pull_n pull_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1     ; pull-down mirror diode
Xpull3 trim3 pull_p vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1       ; 1:1, code 8 when open
Xpull2 trim2 pull_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1       ; 1:1
Xpull1 trim1 pull_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1       ; 1:1
Xpull0 trim0 pull_n vss vss sg13_hv_nmos w=0.3u l=10u ng=1       ; 1:1

* BIT BUFFERS
* The pin drives one small inverter, so the weak pull settles it fast. The tree gates hang on the
* second stage, which restores full swing.
Xinv0_n bit0_n trim0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1    ; about mid-rail threshold with
Xinv0_p bit0_n trim0 vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1     ; the PMOS at 2.4x width
Xbuf0_n bit0 bit0_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1     ; 8 switch gates, about 60 fF
Xbuf0_p bit0 bit0_n vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
Xinv1_n bit1_n trim1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xinv1_p bit1_n trim1 vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
Xbuf1_n bit1 bit1_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xbuf1_p bit1 bit1_n vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
Xinv2_n bit2_n trim2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xinv2_p bit2_n trim2 vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
Xbuf2_n bit2 bit2_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xbuf2_p bit2 bit2_n vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
Xinv3_n bit3_n trim3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xinv3_p bit3_n trim3 vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
Xbuf3_n bit3 bit3_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xbuf3_p bit3 bit3_n vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1

* TAP TREE
* Every switch is 4/0.45, about 0.6 kOhm at a 0.85 V tap and 2.7 V gate drive, so four in series
* with the 1.5 pF OTA gate keep the tree pole near 50 MHz. Wider buys little, because the tap's own
* resistance (up to 100 kOhm) dominates the settling.
Xpass1_0 level1_0 bit0_n tap0 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_1 level1_0 bit0 tap1 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_2 level1_1 bit0_n tap2 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_3 level1_1 bit0 tap3 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_4 level1_2 bit0_n tap4 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_5 level1_2 bit0 tap5 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_6 level1_3 bit0_n tap6 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_7 level1_3 bit0 tap7 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_8 level1_4 bit0_n tap8 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_9 level1_4 bit0 tap9 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_10 level1_5 bit0_n tap10 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_11 level1_5 bit0 tap11 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_12 level1_6 bit0_n tap12 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_13 level1_6 bit0 tap13 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_14 level1_7 bit0_n tap14 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass1_15 level1_7 bit0 tap15 vss sg13_hv_nmos w=4u l=0.45u ng=1

Xpass2_0 level2_0 bit1_n level1_0 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass2_1 level2_0 bit1 level1_1 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass2_2 level2_1 bit1_n level1_2 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass2_3 level2_1 bit1 level1_3 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass2_4 level2_2 bit1_n level1_4 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass2_5 level2_2 bit1 level1_5 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass2_6 level2_3 bit1_n level1_6 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass2_7 level2_3 bit1 level1_7 vss sg13_hv_nmos w=4u l=0.45u ng=1

Xpass3_0 level3_0 bit2_n level2_0 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass3_1 level3_0 bit2 level2_1 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass3_2 level3_1 bit2_n level2_2 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass3_3 level3_1 bit2 level2_3 vss sg13_hv_nmos w=4u l=0.45u ng=1

Xpass4_0 vsel bit3_n level3_0 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpass4_1 vsel bit3 level3_1 vss sg13_hv_nmos w=4u l=0.45u ng=1

* DUMMY PATH
* Same four switches, always on, so the OTA's inverting input sees the series resistance and
* channel charge of the selected path.
Xdummy1 dummy1 vdd va vss sg13_hv_nmos w=4u l=0.45u ng=1
Xdummy2 dummy2 vdd dummy1 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xdummy3 dummy3 vdd dummy2 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xdummy4 vsa vdd dummy3 vss sg13_hv_nmos w=4u l=0.45u ng=1
.ends bgr_trim
