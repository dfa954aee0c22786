npn pair and resistor ratios with an ideal loop
* Q1 (3 units) and Q2 (24 units) with the core's rppd units. The mirror and the loop amplifier
* are ideal here, so that only the npn and the resistor ratios set the result.
.include ../spice/bgr_units.spice
.param code=8

* IDEAL LOOP
* The mirror current is clamped to 0..40 uA: an unbounded source drives the HBT's thermal node to NaN.
Eamp n 0 vol='1e4*(v(a) - ((abs({code}-0) < 0.5)*v(tap0) + (abs({code}-1) < 0.5)*v(tap1) + (abs({code}-2) < 0.5)*v(tap2) + (abs({code}-3) < 0.5)*v(tap3) + (abs({code}-4) < 0.5)*v(tap4) + (abs({code}-5) < 0.5)*v(tap5) + (abs({code}-6) < 0.5)*v(tap6) + (abs({code}-7) < 0.5)*v(tap7) + (abs({code}-8) < 0.5)*v(tap8) + (abs({code}-9) < 0.5)*v(tap9) + (abs({code}-10) < 0.5)*v(tap10) + (abs({code}-11) < 0.5)*v(tap11) + (abs({code}-12) < 0.5)*v(tap12) + (abs({code}-13) < 0.5)*v(tap13) + (abs({code}-14) < 0.5)*v(tap14) + (abs({code}-15) < 0.5)*v(tap15)))'
Ba 0 a I='1e-5*min(max(v(n), 0), 4)'
Bb 0 b I='1e-5*min(max(v(n), 0), 4)'
Bo 0 o I='1e-5*min(max(v(n), 0), 4)'
Ist 0 a 1n

* BRANCH A
XQ1a a a 0 0 npn13G2 selft=0
XQ1b a a 0 0 npn13G2 selft=0
XQ1c a a 0 0 npn13G2 selft=0
XR2a a 0 0 bgr_r2

* BRANCH B
XR2b b 0 0 bgr_r2
Xg b c 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 bgr_rgain
XQ2_0 c c 0 0 npn13G2 selft=0
XQ2_1 c c 0 0 npn13G2 selft=0
XQ2_2 c c 0 0 npn13G2 selft=0
XQ2_3 c c 0 0 npn13G2 selft=0
XQ2_4 c c 0 0 npn13G2 selft=0
XQ2_5 c c 0 0 npn13G2 selft=0
XQ2_6 c c 0 0 npn13G2 selft=0
XQ2_7 c c 0 0 npn13G2 selft=0
XQ2_8 c c 0 0 npn13G2 selft=0
XQ2_9 c c 0 0 npn13G2 selft=0
XQ2_10 c c 0 0 npn13G2 selft=0
XQ2_11 c c 0 0 npn13G2 selft=0
XQ2_12 c c 0 0 npn13G2 selft=0
XQ2_13 c c 0 0 npn13G2 selft=0
XQ2_14 c c 0 0 npn13G2 selft=0
XQ2_15 c c 0 0 npn13G2 selft=0
XQ2_16 c c 0 0 npn13G2 selft=0
XQ2_17 c c 0 0 npn13G2 selft=0
XQ2_18 c c 0 0 npn13G2 selft=0
XQ2_19 c c 0 0 npn13G2 selft=0
XQ2_20 c c 0 0 npn13G2 selft=0
XQ2_21 c c 0 0 npn13G2 selft=0
XQ2_22 c c 0 0 npn13G2 selft=0
XQ2_23 c c 0 0 npn13G2 selft=0

* OUTPUT
XR3 o 0 0 bgr_r3

.nodeset v(n)=1.2 v(a)=0.7 v(b)=0.75 v(c)=0.65 v(o)=0.9
.control
set num_threads=1
foreach code 0 8 15
  alterparam code=$code
  reset
  dc temp -40 125 5
  let cold = v(o)[0]
  let room = v(o)[13]
  let hot = v(o)[33]
  let box = 1e6*(vecmax(v(o)) - vecmin(v(o)))/(room*165)
  let vbe_slope = 1e3*(v(a)[33] - v(a)[0])/165
  let dvbe_slope = 1e3*((v(a)[33] - v(c)[33]) - (v(a)[0] - v(c)[0]))/165
  let current = 1e6*v(n)[13]*1e-5
  echo "code $code: $&cold $&room $&hot V at -40, 25, 125 C, box $&box ppm/C, $&current uA a branch"
  echo "code $code: VBE(Q1) $&vbe_slope mV/K, dVBE $&dvbe_slope mV/K"
end
.endc
.end
