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

The OTA's first stage still wound up during the ramp, while the start-up held `vgp`, and recovered at about 0.07 V/us after release.

## The OTA held the npn-off state against the pull-down

A release from the zero-current state with the supply up (`startup_dead`) stalled in every run of the first full signoff run: `vref` 0.60 V at tt, 27 C, 0.45 V at 125 C and 0.70 V at -40 C, with `vx - va` within 10 mV of zero. The OTA was biased by the partial core current and, seeing only its offset, sourced more current into `vgp` than the 3 to 5 uA pull-down could sink. Its two limiter cascodes on the pull-up, gated from `ib` and from a slow bias leg, did not stop it.

The start-up now has an output `run`, the inverse of its pull-down enable, and the OTA a port of the same name. While `run` is low, a 2/1 PMOS ties the OTA's Miller node `x1` to vdd, so its output stage cannot pull `vgp` up; both let go on the same edge. With that alone, `startup_dead` reached the operating output at 27 and 125 C in every run, samples included, but at -40 C the core, the start-up and the OTA formed a relaxation oscillator, in the dead release and in the 10 us ramp alike (`vref` swinging between 0.05 and 2.7 V; hand run of the failed signoff run with more nets saved).

## The OTA's bias came up after the release

The saved nets showed the order of events at tt, 27 C: the start-up let go at 13 us with `vref` already at 0.89 V, but the OTA's `vbn`, which carries about 4 pF of sink gates and was charged by 0.68 uA, was at 0.14 V and took another 3 us to come up. Until then nothing could pull `x1` down, and when `vbn` rose, the output sink pulled `vgp` down before the first stage could turn the output stage on. The core then overshot, and at -40 C the OTA's late, strong pull-up threw it back into the zero-current state.

Two changes, each tried in a copy of the project with `signoff sim ... startup startup_dead --corner tt` at -40, 27 and 125 C:

| Change | `startup` at -40 / 27 / 125 C | `startup_dead` at -40 C |
|---|---|---|
| hold alone | oscillates / 24.9 us / 23.6 us | oscillates |
| hold, output sink also cut while held | stalls at zero at -40 C | stalls |
| hold, limiter cascodes removed | 17.8 / 18.3 / 21.9 us | 11.1 us after release |
| hold, limiters removed, `vbn` leg at 2.7 uA (as built, with the pull-down below at four times) | 15.7 / 15.9 / 18.6 us | 8.7 us after release |

The limiter cascodes are gone: the hold now does what they were for, and the one gated from the slow bias leg delayed the OTA's pull-up after the release. The `vbn` leg runs at 2.7 uA with a diode four times wider, so every mirror keeps its ratio.

## The pull-down was too weak at ss

At ss, 27 C, `vgp` fell at only 0.1 V/us under the pull-down of four times the leak current, and six of the 22.5 us of `startup` went into that (hand run with more nets saved). Held off, the OTA no longer fights the pull-down, so it is now twelve times the leak current: `startup` took 10.4 to 16.3 us over the three corners and -40, 27 and 125 C, against 13.5 to 24.0 us at four times, and `vref_peak_v` did not grow (fourth full signoff run). Eight times gave 11.5 to 18.2 us.

Still open: `vref` peaks at 2.2 to 2.9 V for about 1 us in the 10 us ramp (`vref_peak_v`), because `x1` is released from vdd and must come down about 0.6 V through Cc before the output stage conducts, while the output sink is already pulling `vgp` down. Holding `x1` nearer its working level, or bringing the output sink up after the first stage, are the candidates.
