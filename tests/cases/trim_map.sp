bgr_trim code map, dummy path, open-pin default and tree bandwidth

* CORNER
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param supply=3.3
.temp 27
.options reltol=1e-4 method=gear

.include ../../spice/bgr_trim.spice

* SUPPLY
Vdd vdd 0 {supply}

* TAP STAND-IN
* 20 mV steps from 0.55 V, each behind 100 kOhm like a tap near the top of the string
Vtap0 source0 0 dc 0.55 ac 1
Vtap1 source1 0 0.57
Vtap2 source2 0 0.59
Vtap3 source3 0 0.61
Vtap4 source4 0 0.63
Vtap5 source5 0 0.65
Vtap6 source6 0 0.67
Vtap7 source7 0 0.69
Vtap8 source8 0 0.71
Vtap9 source9 0 0.73
Vtap10 source10 0 0.75
Vtap11 source11 0 0.77
Vtap12 source12 0 0.79
Vtap13 source13 0 0.81
Vtap14 source14 0 0.83
Vtap15 source15 0 0.85
Rtap0 source0 tap0 100k
Rtap1 source1 tap1 100k
Rtap2 source2 tap2 100k
Rtap3 source3 tap3 100k
Rtap4 source4 tap4 100k
Rtap5 source5 tap5 100k
Rtap6 source6 tap6 100k
Rtap7 source7 tap7 100k
Rtap8 source8 tap8 100k
Rtap9 source9 tap9 100k
Rtap10 source10 tap10 100k
Rtap11 source11 tap11 100k
Rtap12 source12 tap12 100k
Rtap13 source13 tap13 100k
Rtap14 source14 tap14 100k
Rtap15 source15 tap15 100k
* va sits between two taps, so a dummy path shorted to a tap shows
Vva source_a 0 dc 0.707 ac 1
Rva source_a va 10k

* PIN DRIVERS
* One code every 2 us, counting up from 0
Vdrive0 drive0 0 PWL(0 0 2u 0 2.1u {supply} 4u {supply} 4.1u 0 6u 0 6.1u {supply} 8u {supply}
+ 8.1u 0 10u 0 10.1u {supply} 12u {supply} 12.1u 0 14u 0 14.1u {supply} 16u {supply} 16.1u 0
+ 18u 0 18.1u {supply} 20u {supply} 20.1u 0 22u 0 22.1u {supply} 24u {supply} 24.1u 0 26u 0
+ 26.1u {supply} 28u {supply} 28.1u 0 30u 0 30.1u {supply})
Vdrive1 drive1 0 PWL(0 0 4u 0 4.1u {supply} 8u {supply} 8.1u 0 12u 0 12.1u {supply} 16u {supply}
+ 16.1u 0 20u 0 20.1u {supply} 24u {supply} 24.1u 0 28u 0 28.1u {supply})
Vdrive2 drive2 0 PWL(0 0 8u 0 8.1u {supply} 16u {supply} 16.1u 0 24u 0 24.1u {supply})
Vdrive3 drive3 0 PWL(0 0 16u 0 16.1u {supply})
Rdrive0 drive0 pin0 1k
Rdrive1 drive1 pin1 1k
Rdrive2 drive2 pin2 1k
Rdrive3 drive3 pin3 1k

* TREES
Xdriven vdd 0 pin0 pin1 pin2 pin3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 va vsel vsa bgr_trim
Xopen vdd 0 open0 open1 open2 open3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 va vsel_open vsa_open bgr_trim

* OTA INPUT STAND-IN
Cvsel vsel 0 1.5p
Cvsa vsa 0 1.5p
Cvsel_open vsel_open 0 1.5p
Cvsa_open vsa_open 0 1.5p

.control
set num_threads=1
tran 20n 32u 0 10n

* CODE MAP
* Each code is sampled 0.2 us before the next edge. A measure that fails leaves its
* preset of 99 V in place, so it reads as a miss.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sample = ($code + 1) * 2u - 0.2u
  let expected = 0.55 + 0.02 * $code
  let got = 99
  meas tran got find v(vsel) at=$&sample
  echo "vsel_code$code = $&got"
  if abs(got - expected) < 1m
    echo "check code$code pass"
  else
    echo "check code$code fail"
  end
end

* DUMMY PATH
let dummy_error = 99
let dummy_error = vecmax(abs(v(vsa) - v(va)))
echo "dummy_error_v = $&dummy_error"
if dummy_error < 1m
  echo "check dummy pass"
else
  echo "check dummy fail"
end

* OPEN PINS
let open_early = 99
let open_late = 99
meas tran open_early find v(vsel_open) at=1.8u
meas tran open_late find v(vsel_open) at=31.8u
echo "vsel_open = $&open_early $&open_late"
if abs(open_early - 0.71) < 1m
  if abs(open_late - 0.71) < 1m
    echo "check default pass"
  else
    echo "check default fail"
  end
else
  echo "check default fail"
end

* PULL CURRENTS
* Code 0 holds trim3 against its pull-up, code 15 holds trim0 to trim2 against their pull-downs.
let pull3 = 99
let pull2 = 99
let pull1 = 99
let pull0 = 99
meas tran pull3 find i(vdrive3) at=1.8u
meas tran pull2 find i(vdrive2) at=31.8u
meas tran pull1 find i(vdrive1) at=31.8u
meas tran pull0 find i(vdrive0) at=31.8u
echo "pull_current_a = $&pull0 $&pull1 $&pull2 $&pull3"
let pulls_ok = 1
foreach current pull0 pull1 pull2 pull3
  if abs($current) > 0.5u
    let pulls_ok = 0
  end
  if abs($current) < 5n
    let pulls_ok = 0
  end
end
* Sign: a driver held low sinks the pull-up, a driver held high sources the pull-downs
if pull3 < 0
  let pulls_ok = 0
end
if pull0 > 0
  let pulls_ok = 0
end
if pulls_ok
  echo "check pulls pass"
else
  echo "check pulls fail"
end

* TREE BANDWIDTH
* Code 0 from the operating point, with tap 0 and va driven hard, so the 3 dB point is the
* switches' own pole into the 1.5 pF stand-in.
alter rtap0 = 1
alter rva = 1
ac dec 20 1k 10g
let tree_pole = 0
let dummy_pole = 0
meas ac tree_pole when vdb(vsel) = -3 fall=1
meas ac dummy_pole when vdb(vsa) = -3 fall=1
echo "tree_pole_hz = $&tree_pole"
echo "dummy_pole_hz = $&dummy_pole"
if tree_pole > 30meg
  echo "check tree_pole pass"
else
  echo "check tree_pole fail"
end
if abs(dummy_pole / tree_pole - 1) < 0.1
  echo "check dummy_pole pass"
else
  echo "check dummy_pole fail"
end

.endc
.end
