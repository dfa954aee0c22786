# Core start-up

## Cascode bias deadlock

The first core had a PMOS cascode on the bias leg (M5) whose gate was `vcp`, the very node that this leg biases through MN3 and MP6. In the first 10 us ramp at tt, the start-up pulled `vgp` to ground and held it there for 30 us, yet no current flowed: with `vcp` at vdd every mirror cascode was off, M5's cascode included, so nothing could pull `vcp` down.

M5 now drives the NMOS diode stack directly. Once `vgp` falls, M5 conducts, MN3 pulls `vcp` down and the cascodes turn on. The same run then settled at 11.0 us at tt, 11.2 us at ss, 2.7 V, -40 C and 11.0 us at ff, 3.6 V, 125 C, with stand-in amplifiers.

## Comparator threshold near the operating point

With the project's OTA in place, `startup` at tt, -40 C oscillated for the whole 100 us run: `vref` swung between 0.71 and 1.03 V with a period near 11 us, and the start-up's `en` toggled with it. A DC sweep of the start-up alone at -40 C put its threshold at `vx - va` = 0.24 V, against 0.26 V in operation. The 2/4 and 16/4 sense pair ran in strong inversion on a tail of about 4 uA, four times the planned current, because the always-on PMOS stack conducts more when cold.

The pair is now 5/1 and 40/1 on a tail of 0.3 to 1 uA (eight 0.5/10 devices in series), so it runs in weak inversion. The threshold came to 70 to 120 mV across tt, ss and ff at -40, 27 and 125 C (DC sweeps of `bgr_startup` alone), and the oscillation stopped.

## Release too early, and the OTA's windup

`startup` then settled, but in 40 to 69 us at tt. The start-up let go when Q1 carried about a quarter of its current. The OTA, biased from the npn and so at a quarter of its bias, slewed its Miller node slowly, overshot, and pulled the core back into the zero-current state once (tt, 27 C, 16 us), after which the start-up had to begin again.

The sense now compares `va` with 0.9 of the sense string, so the start-up lets go only when Q1 carries about half its current, and its pull-down is four times the leak current (3 to 5 uA) instead of twice. `startup` at tt then settled in 31 to 43 us (signoff sim, tt, -40, 27 and 125 C). A pull-down of twelve times the leak current made it worse: the core and the start-up formed a relaxation oscillator and three of six runs ended away from the operating output.

Still open: the OTA's first stage winds up during the ramp, while the start-up holds `vgp`, and recovers at about 0.07 V/us after release. The fix is for the start-up to hold the OTA's output stage off, and its Miller node at a safe level, until it lets go. That touches the OTA's ports and is not built yet.
