# Core start-up: cascode bias deadlock

The first core had a PMOS cascode on the bias leg (M5) whose gate was `vcp`, the very node that this leg biases through MN3 and MP6. In the first 10 us ramp at tt, the start-up pulled `vgp` to ground and held it there for 30 us, yet no current flowed: with `vcp` at vdd every mirror cascode was off, M5's cascode included, so nothing could pull `vcp` down.

M5 now drives the NMOS diode stack directly. Once `vgp` falls, M5 conducts, MN3 pulls `vcp` down and the cascodes turn on. The same run then settled at 11.0 us at tt, 11.2 us at ss, 2.7 V, -40 C and 11.0 us at ff, 3.6 V, 125 C (stand-in amplifiers, before the project's own OTA and buffer were in).
