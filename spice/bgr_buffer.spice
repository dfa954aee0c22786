* maypole-ref output buffer

.subckt bgr_buffer vdd vss in fb out ib

* BIAS FROM THE CORE
* The core sinks a PTAT 2.7 uA (27 C) from ib, and every current below is a multiple of it.
Xbias ib ib vdd vdd sg13_hv_pmos w=8u l=3u ng=2          ; 2 fingers, VSG about 0.9 V
Xtail tail ib vdd vdd sg13_hv_pmos w=40u l=3u ng=10      ; 5x, 13.5 uA
Xsource out ib vdd vdd sg13_hv_pmos w=136u l=3u ng=34    ; 17x, 46 uA

* INPUT PAIR
* 6.75 uA each and gm1 about 125 uS. 400 um2 each for 0.32 mV sigma of the pair.
Xfb mirror fb tail vdd sg13_hv_pmos w=200u l=2u ng=20
Xin stage1 in tail vdd sg13_hv_pmos w=200u l=2u ng=20

* MIRROR LOAD
* Overdrive near 0.3 V keeps gm3 at a third of gm1 (0.7 mV sigma input-referred) and the
* mirror drain close to the second-stage gate, so the systematic offset stays flat over
* temperature. Longer or stacked devices push the output device into triode at 125 C.
Xmirror_diode mirror mirror vss vss sg13_hv_nmos w=6u l=4u
Xmirror stage1 mirror vss vss sg13_hv_nmos w=6u l=4u

* SECOND STAGE
* gm2 about 0.84 mS at 46 uA. The short L keeps its gate, most of C1, near 65 fF.
Xdriver out stage1 vss vss sg13_hv_nmos w=72u l=0.5u ng=8

* COMPENSATION
* Rz = 1/gm2 + 1/(3 gm1) gives 3.9 kOhm, but the 75 kOhm source on in holds the UGF near
* 0.67 gm1/(2 pi Cc), about 11 MHz. The zero is placed at 3x that measured UGF instead. The zero
* fitted from the loop's sweeps came at 2.4 to 2.9x with 5.2 kOhm and 2.9 to 3.4x with 4.6 kOhm,
* so Rz is 4.9 kOhm. The core's bias current goes as 1/R, so gm2 Rz holds at every corner and
* temperature.
Xrz1 stage1 rz1 vss rppd w=1u l=6.3u b=0                   ; 1.62 kOhm each
Xrz2 rz1 rz2 vss rppd w=1u l=6.3u b=0
Xrz3 rz2 zero vss rppd w=1u l=6.3u b=0
Xcc zero out cap_cmim w=28u l=28u                          ; 1.18 pF
.ends bgr_buffer
