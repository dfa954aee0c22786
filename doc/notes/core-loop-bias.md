# The core OTA's bias inside the core loop

The core OTA takes its bias from two npn units at Q1's VBE (`ib_ota`), a PTAT current, so that its gm tracks Rz over temperature. The same node makes the bias follow `va` at the loop's own frequencies: a change of `vgp` moves the core current, `va` moves by VT times its relative change, and every current of the OTA, the output sink included, moves by a factor exp(dva/VT). That is a second path around the OTA, and it shows in every measurement of the loop.

## What the runs show

- The OTA's open-loop response in the whole circuit has a pole near 0.25 times the loop's crossover and a zero near 1.1 to 1.3 times it, besides the nulling zero and the second pole. The first version of `benches/ampfit.py`, which fitted two zeros and three poles to it, could not place the nulling zero: the full signoff run on the extracted core and OTA printed zeros from -23 to +43 times the crossover.
- In a hand run of `stb_core` at tt, 27 C (extracted core and OTA), a 100 pF bench capacitor from `ib_ota` to vdd, which holds the bias quiet above a few kHz, moved the phase margin at codes 0, 8 and 15 from 62.0, 58.6 and 57.1 degrees to 77.4, 71.6 and 68.9, and the fit then placed the zero at 3.71, 2.99 and 2.56 times the crossover and the second pole at 5.8. With 30 pF the margins were 79.8, 73.0 and 69.7 degrees, but the zero was not yet placed (4.1 to 6.6).
- The same path makes the start-up overshoot worse: when the core overshoots, `va` rises and the OTA's output sink pulls `vgp` further down (`doc/notes/startup-overshoot.md`).

## First attempt at a fix

An RC filter in the OTA's bias mirror: four 0.5/10 PMOS in series as a 1 to 2 MOhm resistor from the bias diode `ib` to the mirror gates, a 5 pF MIM capacitor on those gates to vdd, and a switch that bridges the resistor while `run` is low, so that the bias follows the core during power-up. The filter holds the bias at its value at release, which is about half of the final one, and the OTA then waited for it: `startup` took 26.5 to 33.2 us at tt (-40, 27 and 125 C, schematic), against 20 us allowed. The change was not kept.

## Second attempt: the output sink alone

Only the output sink carries the bias modulation straight into `vgp`; the first stage's bias scales a gain whose input is near zero. In a hand run of the schematic (signoff sim with `--schematic`, tt), the output sink's gates were fed from `vbn` through 1 MOhm, with 5 pF on them (an ideal resistor and capacitor, to learn whether it is worth drawing):

| | pm_core, codes 0, 8, 15 (deg) | fz_core | fnd_core | startup (us), -40, 27, 125 C |
| --- | --- | --- | --- | --- |
| as built | 57.1 to 62.0 | no consistent fit | no consistent fit | 11.6 to 14.3 |
| output sink filtered | 74.7 to 84.0 | 2.10 to 3.30 | 6.0 to 6.5 | 22.4 to 24.1 |
| the same, bridged while `run` is low | 74.7 to 84.0 | 2.10 to 3.30 | 6.0 to 6.5 | 22.4 to 24.1 |

The loop's margin and the placement come where they belong, but the filter's own 5 us settling shows in `vref` after power-up, past the 20 us allowed, and a bridge during the hold does not change that. The change was not kept.

A filter of the bias must therefore come with a start-up that does not wait on it, or the PTAT share must come from a node that the loop does not move. Neither is built.

## With the zero measured

`benches/ampfit.py` now separates the bias path by a third sweep into `ib_ota` (`doc/notes/compensation-fit.md`), so the core's zero has a figure. The path still costs phase: with Cc at 8.7 pF the extracted loop had 50.8 degrees at ff_hot, -40 C, code 15. Cc is now 11.4 pF (87 um square in two halves), which gave 59.7 to 73.9 degrees at all nine points and every code (signoff sim of `stb_core`, extracted core and OTA) and a start-up of 11.2 to 18.6 us (signoff sim of `startup`, nine points; 11.8 to 17.3 us over the 16 mismatch samples).

At tt, 27 C the zero then reads 4.47, 3.45 and 2.86 times the crossover at codes 0, 8 and 15, and the second pole 9.6 to 9.7. The OTA's bias is Q1's current, which the trim sets, so gm1 and gm2 rise by about 32% from code 0 to 15. The crossover follows gm1, and with a fixed rppd Rz the zero falls as gm2 rises.

## Third attempt: an Rz that tracks 1/gm2

A PMOS in weak inversion at VDS = 0 conducts I/VT of a replica with the same gate-source voltage. In a hand run of the schematic, Rz became such a PMOS between `x1` and `cz`, its gate one replica VSG below a node `r1` that a scaled copy of XMO holds at the level of `x1`; the replica carries 0.68 uA from the OTA's `vbn`. gm2 Rz then holds with the code:

| Rz | tt, -40 C | tt, 27 C | tt, 125 C | ss_cold | ff_hot | pm_core (deg) |
| --- | --- | --- | --- | --- | --- | --- |
| 62/1 PMOS, replica 40/1 | 2.62 to 2.65 | 3.02 to 3.05 | 3.77 to 3.97 | 2.63 to 3.82 | 3.01 to 5.09; no value at -40 C | 66.6 to 77.5 |
| 39/1 PMOS, replica 25/1 at XMO's density | 2.38 to 2.44 | 2.77 to 2.82 | 3.49 to 3.63 | not run | 3.61 to 4.67 at 125 C | 70.6 to 78.9 |

The spread over the codes fell from 1.56 to 1.02, but the temperature now moves the ratio by 1.46. Taken apart from the fit at tt, code 8 (second row): gm2 stays at 96 to 99 uS and gm2 Rz falls from 3.29 to 3.01, while the crossover falls from 254 to 191 kHz between -40 and 125 C. The loop's feedback factor carries the core mirror's gm, which falls with the mobility. Holding both axes would take an Rz that also rises about as T^0.75. Two more hand runs fed the replica (0.3 to 0.36 uA through a 11/1 replica, with a 107/1 copy of XMO holding `r1` on 2.7 uA from `vbn`) from other currents, with a 34/1 Rz device (schematic, `stb_core` at tt):

| Replica current | -40 C | 27 C | 125 C | pm_core (deg) |
| --- | --- | --- | --- | --- |
| from the core mirror (a 2/9 PMOS on `vgp`), temperature-flat | 4.07 to 6.34 | 3.22 to 4.50 | 2.80 to 3.39 | 61.9 to 81.0 |
| half from the core mirror, half from `vbn` | 3.24 to 4.21 | 3.00 to 3.65 | 3.19 to 3.46 | 67.2 to 78.2 |

The mirror's current turns the temperature trend round and brings the codes' spread back (1.4 to 1.6), since the crossover follows the PTAT bias while the mirror's current hardly follows the code. The blend holds the temperature but leaves 1.30 over the codes at -40 C, so its whole spread at tt alone (3.00 to 4.21) already fills the 2.5 to 3.5 window. None of these was kept: each needs new devices in the drawn OTA and still misses the row. `fz_core` stays on `signoff/pending` with the figures of the drawn design.
