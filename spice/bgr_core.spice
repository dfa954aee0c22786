* maypole-ref current-mode core
.include bgr_units.spice

.subckt bgr_core vdd vss vgp va tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 vbg vx ib_ota ib_buf

* MATCHED MIRROR
* 12 uA a leg, overdrive 0.35 V, 594 um2 each for 0.15% sigma
XM1 p1 vgp vdd vdd sg13_hv_pmos w=66u l=9u ng=6
XM2 p2 vgp vdd vdd sg13_hv_pmos w=66u l=9u ng=6
XM3 p3 vgp vdd vdd sg13_hv_pmos w=66u l=9u ng=6
* sense leg at half current into twice R2, vx at 0.9 of it
XM4 p4 vgp vdd vdd sg13_hv_pmos w=33u l=9u ng=3

* MIRROR CASCODES
* same W/L as the mirror, small area; M3 drain sits at 0.9 V and M1 drain at a VBE
XMC1 va vcp p1 vdd sg13_hv_pmos w=22u l=3u ng=2
XMC2 vb vcp p2 vdd sg13_hv_pmos w=22u l=3u ng=2
XMC3 vbg vcp p3 vdd sg13_hv_pmos w=22u l=3u ng=2
XMC4 xs vcp p4 vdd sg13_hv_pmos w=11u l=3u

* BRANCH A
* Self-heating is off in every npn: at 1.4 uA a unit it is 0.01 K, and its thermal node
* turned the whole-circuit operating point to NaN.
XQ1a va va vss vss npn13G2 selft=0
XQ1b va va vss vss npn13G2 selft=0
XQ1c va va vss vss npn13G2 selft=0
XR2a va vss vss bgr_r2

* BRANCH B
XR2b vb vss vss bgr_r2
XRG vb vc vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 bgr_rgain
XQ2a vc vc vss vss npn13G2 selft=0
XQ2b vc vc vss vss npn13G2 selft=0
XQ2c vc vc vss vss npn13G2 selft=0
XQ2d vc vc vss vss npn13G2 selft=0
XQ2e vc vc vss vss npn13G2 selft=0
XQ2f vc vc vss vss npn13G2 selft=0
XQ2g vc vc vss vss npn13G2 selft=0
XQ2h vc vc vss vss npn13G2 selft=0
XQ2i vc vc vss vss npn13G2 selft=0
XQ2j vc vc vss vss npn13G2 selft=0
XQ2k vc vc vss vss npn13G2 selft=0
XQ2l vc vc vss vss npn13G2 selft=0
XQ2m vc vc vss vss npn13G2 selft=0
XQ2n vc vc vss vss npn13G2 selft=0
XQ2o vc vc vss vss npn13G2 selft=0
XQ2p vc vc vss vss npn13G2 selft=0
XQ2q vc vc vss vss npn13G2 selft=0
XQ2r vc vc vss vss npn13G2 selft=0
XQ2s vc vc vss vss npn13G2 selft=0
XQ2t vc vc vss vss npn13G2 selft=0
XQ2u vc vc vss vss npn13G2 selft=0
XQ2v vc vc vss vss npn13G2 selft=0
XQ2w vc vc vss vss npn13G2 selft=0
XQ2x vc vc vss vss npn13G2 selft=0

* OUTPUT AND SENSE
XR3 vbg vss vss bgr_r3
* vx - va = I_Q1 R2 - 0.1 I R2: about 0.27 V at 27 C and still 0.16 V at -40 C in operation, and
* -0.07 V with the npn off, so the start-up lets go only once Q1 carries about half its current.
XRX xs vx vss vss bgr_rx

* CASCODE BIAS
* 2 uA leg; vcn is two NMOS VGS above ground, vcp leaves M1 about 0.55 V of VSD.
* M5 has no cascode: vcp comes from this leg, and a cascode on it would hold the whole core off.
XM5 vcn vgp vdd vdd sg13_hv_pmos w=6u l=5u
XMN1 vcn vcn vbn vss sg13_hv_nmos w=4u l=4u
XMN2 vbn vbn vss vss sg13_hv_nmos w=4u l=4u
XMN3 vcp vbn vss vss sg13_hv_nmos w=4u l=4u
XMP6 vcp vcp vdd vdd sg13_hv_pmos w=1u l=10u

* PTAT BIAS FOR THE AMPLIFIERS
* two npn units at Q1's VBE give 2.8 uA each; the cascode keeps VCE near 0.9 V
XQB1 qo va vss vss npn13G2 selft=0
XQB2 qo va vss vss npn13G2 selft=0
XMNB1 ib_ota vcn qo vss sg13_hv_nmos w=4u l=2u
XQB3 qb va vss vss npn13G2 selft=0
XQB4 qb va vss vss npn13G2 selft=0
XMNB2 ib_buf vcn qb vss sg13_hv_nmos w=4u l=2u

.ends bgr_core
