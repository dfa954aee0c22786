* maypole-ref core loop amplifier

.subckt bgr_ota vdd vss inp inn out ib run

* BIAS
* ib is a PTAT sink in the core, 2.7 uA at 27 C; every current below scales with it.
* vbn carries about 4 pF of sink gates. At 0.68 uA it took 5 us to come up after the start-up
* let go, and the core overshot and collapsed at -40 C; at 2.7 uA it takes about 1.5 us.
XMB0a ib ib vdd vdd sg13_hv_pmos w=8u l=10u ng=1          ; diode, 1.35 uA, VSG about 1.0 V
XMB0b ib ib vdd vdd sg13_hv_pmos w=8u l=10u ng=1
XMPB1 vbn ib vdd vdd sg13_hv_pmos w=16u l=10u ng=1        ; 2.7 uA: vbn's 4 pF up in 1.5 us
XMPB2 vbc ib vdd vdd sg13_hv_pmos w=2u l=10u ng=1         ; 0.34 uA into the cascode bias
XMNBa vbn vbn nb1 vss sg13_hv_nmos w=16u l=9.6u ng=1      ; sink diode, 16/48 as a stack
XMNBb nb1 vbn nb2 vss sg13_hv_nmos w=16u l=9.6u ng=1
XMNBc nb2 vbn nb3 vss sg13_hv_nmos w=16u l=9.6u ng=1
XMNBd nb3 vbn nb4 vss sg13_hv_nmos w=16u l=9.6u ng=1
XMNBe nb4 vbn vss vss sg13_hv_nmos w=16u l=9.6u ng=1

* The tail is mirrored from vbn, not from ib. Taken from ib, it came up before the 3 pF on vbn
* and pumped both fold nodes up to the tail during power-up, which stalled the loop for 10 us.
XMNTa pt vbn nt1 vss sg13_hv_nmos w=2u l=9.6u ng=1        ; 0.34 uA
XMNTb nt1 vbn nt2 vss sg13_hv_nmos w=2u l=9.6u ng=1
XMNTc nt2 vbn nt3 vss sg13_hv_nmos w=2u l=9.6u ng=1
XMNTd nt3 vbn nt4 vss sg13_hv_nmos w=2u l=9.6u ng=1
XMNTe nt4 vbn vss vss sg13_hv_nmos w=2u l=9.6u ng=1
XMBT pt pt vdd vdd sg13_hv_pmos w=2u l=10u ng=1
XMTa tail pt vdd vdd sg13_hv_pmos w=8u l=10u ng=1         ; tail 2.7 uA, 8x
XMTb tail pt vdd vdd sg13_hv_pmos w=8u l=10u ng=1

* vbc is one strongly inverted VGS (1/38) above ground. The fold nodes sit a cascode VGS below
* it and rise with temperature, while the tail falls with va: with a 1/77 stack the pair had
* 0.05 V of VSD at 125 C and its offset ran to 2 mV (doc/notes/mc-300.md). At 1/38 the fold
* nodes span 0.36 V at -40 C (the sinks' VDS) to 0.57 V at 125 C, 0.41 V below the tail.
XMNCa vbc vbc nc1 vss sg13_hv_nmos w=1u l=9.6u ng=1
XMNCb nc1 vbc nc2 vss sg13_hv_nmos w=1u l=9.6u ng=1
XMNCc nc2 vbc nc3 vss sg13_hv_nmos w=1u l=9.6u ng=1
XMNCd nc3 vbc vss vss sg13_hv_nmos w=1u l=9.6u ng=1

* INPUT PAIR
* 650 um2 each (0.18 mV sigma); weak inversion at 1.35 uA, gm1 about 34 uS. Twice the area cut
* the worst of 300 trimmed samples to 66 ppm/C, but its gate capacitance on the tap cost the core
* loop 13 degrees of margin (doc/notes/mc-300.md).
* The well is tied to the tail. The tap that drives inp has about 100k behind it, and with the
* well at vdd the gate-to-body capacitance put a pole near 1 MHz into the core loop.
XM1 f1 inp tail tail sg13_hv_pmos w=260u l=2.5u ng=20
XM2 f2 inn tail tail sg13_hv_pmos w=260u l=2.5u ng=20

* FOLDING SINKS
* 2.0 uA each (1.35 from the pair, 0.68 for the branch), 12/48 at about 0.4 V overdrive, so
* their gm is near half of gm1 and their mismatch counts at half weight
XMN1a f1 vbn s1a vss sg13_hv_nmos w=12u l=9.6u ng=1
XMN1b s1a vbn s1b vss sg13_hv_nmos w=12u l=9.6u ng=1
XMN1c s1b vbn s1c vss sg13_hv_nmos w=12u l=9.6u ng=1
XMN1d s1c vbn s1d vss sg13_hv_nmos w=12u l=9.6u ng=1
XMN1e s1d vbn vss vss sg13_hv_nmos w=12u l=9.6u ng=1
XMN2a f2 vbn s2a vss sg13_hv_nmos w=12u l=9.6u ng=1
XMN2b s2a vbn s2b vss sg13_hv_nmos w=12u l=9.6u ng=1
XMN2c s2b vbn s2c vss sg13_hv_nmos w=12u l=9.6u ng=1
XMN2d s2c vbn s2d vss sg13_hv_nmos w=12u l=9.6u ng=1
XMN2e s2d vbn vss vss sg13_hv_nmos w=12u l=9.6u ng=1

* CASCODES
XMC1 x1 vbc f1 vss sg13_hv_nmos w=10u l=2u ng=1           ; 0.68 uA, gm about 16 uS
XMC2 x2 vbc f2 vss sg13_hv_nmos w=10u l=2u ng=1

* MIRROR
* Small on purpose: 3.6 uS of gm on about 0.2 pF puts the mirror pole near 3 MHz, while the
* 27 um2 pair still adds only 0.14 mV sigma at gm/gm1 of 0.1.
XMP1 x2 x2 vdd vdd sg13_hv_pmos w=3u l=9u ng=1
XMP2 x1 x2 vdd vdd sg13_hv_pmos w=3u l=9u ng=1

* OUTPUT STAGE
* PMOS common source from vdd: x1 is held by the PMOS mirror and the Miller loop holds out to
* x1, so vgp follows vdd (within 0.3% at 1 kHz) and the core mirror keeps its VSG.
XMO out x1 vdd vdd sg13_hv_pmos w=160u l=1u ng=16         ; 4.3 uA, gm2 about 92 uS
XMNOa out vbn no1 vss sg13_hv_nmos w=10.8u l=9.6u ng=1     ; sink 4.6 uA, 10.8/19.2
XMNOb no1 vbn vss vss sg13_hv_nmos w=10.8u l=9.6u ng=1

* START-UP HOLD
* run low (start-up active) ties x1 to vdd and cuts the pull-up on out off, so that no offset
* can source current against the start-up's pull-down; at run = vdd the switch is off.
XMH x1 run vdd vdd sg13_hv_pmos w=2u l=1u ng=1           ; 2/1 overrides the 0.68 uA fold branch

* COMPENSATION
* With beta about 0.6: UGF = beta gm1 / (2 pi Cc) = 0.29 MHz for Cc = 11.4 pF;
* fnd = gm2 / (2 pi CL) = 2.3 MHz on 6.3 pF of vgp, about 8x UGF;
* Rz = 1/gm2 + 1/(3 beta gm1) = 10.9k + 16.3k = 27.2k, eleven 2.48k units, zero at 3x UGF.
* With 8.7 pF the extracted loop had 50.8 deg at ff_hot, -40 C, code 15, where the second pole
* and the bias path both cost phase (doc/notes/core-loop-bias.md).
XCc out cz cap_cmim w=87u l=87u
XRz0 cz rz1 vss rppd w=1u l=9.4u b=0
XRz1 rz1 rz2 vss rppd w=1u l=9.4u b=0
XRz2 rz2 rz3 vss rppd w=1u l=9.4u b=0
XRz3 rz3 rz4 vss rppd w=1u l=9.4u b=0
XRz4 rz4 rz5 vss rppd w=1u l=9.4u b=0
XRz5 rz5 rz6 vss rppd w=1u l=9.4u b=0
XRz6 rz6 rz7 vss rppd w=1u l=9.4u b=0
XRz7 rz7 rz8 vss rppd w=1u l=9.4u b=0
XRz8 rz8 rz9 vss rppd w=1u l=9.4u b=0
XRz9 rz9 rz10 vss rppd w=1u l=9.4u b=0
XRz10 rz10 x1 vss rppd w=1u l=9.4u b=0

.ends bgr_ota
