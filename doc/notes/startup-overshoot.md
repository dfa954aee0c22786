# Start-up overshoot

In the 10 us supply ramp of `startup`, `vref` peaks at 2.19 to 2.88 V for about 1 us before it settles at 0.900 V. We want the peak held to 1.0 V at every corner and over mismatch, with `t_settle_us` kept at or below about 17 us. This note records the cause as far as we traced it and the variants we ran. None of them meets both limits yet, so the netlists and the OTA layout are unchanged.

## Cause

The start-up pulls `vgp` down with a limited current, and while it does so `run` is low and XMH ties the OTA's Miller node `x1` to vdd, so the output stage is off. Three things then add up.

- Once the pull-down holds `vgp`, it stops following vdd, so the mirror's VSG grows with the ramp. At -40 C the core branches stay blocked until the cascode bias leg (M5, MN1 to MN3, MP6) wakes. By then the VSG is above its working value, so the core jumps past its nominal current before the comparator lets go.
- After release, `x1` has to come down about 0.6 V from vdd through Cc before MO conducts. The first stage has only its fold current for this, so it takes 1 to 2 us.
- The OTA's bias is a copy of Q1's current (`ib_ota`), and Q1 carries only the part of the branch current above VBE/R2. A core 10% over nominal gives Q1, and with it the output sink, about 30% more current. The sink is then on while MO is still off, which forms a positive feedback loop. Until `x1` reaches its working level, nothing in the OTA counters it.

The same bias dependence makes the OTA useless at release. The comparator lets go once Q1 carries about half its current (sense threshold n VT ln 8, 60 to 100 mV). At that point `vbn` still has its 4 pF to charge. The tail leg (`vbn` to `pt` through XMNT at 0.34 uA) and the cascode bias `vbc` come up later still, and the fold sinks, tail and output sink all depend exponentially on `vbn` in weak inversion. In variants B and R below, the first stage stays dead for 2 to 5 us after release. The core then sits at 65 to 90% of its current, and the start-up re-engages several times before the tail comes up.

## Runs

Every figure below spans the nine points tt, ss_cold and ff_hot at -40, 27 and 125 C. The baseline came from `signoff sim signoff/bgr.toml startup --samples 0` with the drawn OTA (extracted netlist). The variants were run in `build/startup_fix/`, in copies of those run folders with the variant's subcircuits in place of `bgr_ota` and `bgr_startup` (`sim.py` there). The schematic OTA gave the same figures as the extracted one to within 0.4 us and 0.02 V at tt -40 C, ss_cold 125 C and ff_hot 27 C.

| Variant | `vref_peak_v` (V) | `t_settle_us` |
|---|---|---|
| As built | 2.19 to 2.88 | 10.7 to 16.5 |
| A: PMOS diode 15u/9u onto `vgp` while `run` is low | 2.78 (earlier hand run, not repeated) | |
| B + A: `x1` held by a diode 128u/1u (ng=16) through a 2u/1u switch, instead of at vdd | 0.91 to 1.04 | 15.5 to 20.7 |
| C: B, plus hysteresis (15u PMOS on `va` while released) | 0.91 to 1.07 (earlier hand run) | up to 20.9 |
| R: `x1` held at a replica of MO (160u/1u diode, header on `run`) fed by 0.9 of the output sink from `vbn` | 0.94 to 1.03 | 15.7 to 21.6 |
| R, `run` released about 1.5 us after the pull-down | 1.05 to 1.34 | 12.7 to 18.7 |
| R, tail mirrored from `ib` | 0.95 to 1.10 | 15.6 to 21.4 |
| R, weak start current (8 x 0.5/10 on `run`) into `vbn` and `vbc` | 0.92 to 1.01 | 14.2 to 20.1 |
| R, start current 2 x 0.5/10 into `vbn`, `vbc` mirrored from `pt` | 0.94 to 1.02 | 14.2 to 19.3 |
| previous, comparator pair 5/1 against 160/1 | 0.92 to 1.18 | 12.8 to 17.9, oscillates at tt, -40 C |
| R, start current 1/10 into `vbn`, `vbc` mirrored from `pt` | 0.94 to 1.18 | 12.0 to 18.0 |
| previous, `vbc` from `ib` again | 0.92 to 1.01 | 12.1 to 18.8 |
| previous, pull-down 18 times the leak | 0.93 to 1.11 | 12.1 to 40.6 |

In variant R the held level of `x1` follows the output sink, so the OTA's output nets a small sink during the hold whatever its bias. In the zero-current state `vbn` is zero and MO is off. The hold is not stiff, though. While the pull-down slews `vgp`, the current through Cc comes from the replica diode and is mirrored into MO. This slows the pull-down by about half and leaves MO sourcing more than the sink at release, so the core's current drops once the start-up lets go.

A start current into `vbn` while `run` is low keeps the OTA's bias near its working point, so the OTA is alive at release. That brought `t_settle_us` down to 12 to 19 us. The figures are not enough, for two reasons:

- With `vbc` also biased, the first stage reaches MO through the replica diode. At tt, -40 C it held `vgp` up against the pull-down for about 3 us with the npn still off, which is the failure the hold exists to prevent.
- With `vbc` left to `ib`, `startup_dead` at tt, 125 C stalled in the zero-current state (`vref` 1 mV). `en` settled mid-rail, `run` stayed near vdd and MO held the VSG at 0.3 V. At -40 C it reached 0.900 V, but 15.7 us after release against 5.0 us as built.

## Open

- None of these variants has been run over mismatch, with `startup_slow`, or with `stb_core`.
- At -40 C the peak is set before release, by the cascode bias leg waking after the mirror. Every variant that let go later, or pulled harder, raised it (tt and ff_hot at -40 C, 1.07 to 1.18 V). A cascode bias that wakes with the mirror at -40 C would be a change to `bgr_core`, and we have not run one.
- A hold that is both stiff and follows the sink, so that the Cc current during the pull-down does not reach MO, is the missing piece for the R variants.
