# Placing the nulling zero from the loop's sweeps

The rows `fz_buffer`, `fnd_buffer`, `fz_core` and `fnd_core` hold each amplifier's nulling zero and second pole against the loop's crossover. `benches/ampfit.py` takes both from the two sweeps of the loop-gain probe, with no part values.

## First fit, and why it failed

The first version solved the whole amplifier as a two-port at the cut and fitted two zeros and three poles to its loaded response. On the buffer it placed a right-half-plane zero at 7.3 to 9.4 times the crossover, and the planted Rz short gave almost the same figure (-7.4). The fit was not seeing the nulling zero at all. The buffer's loaded response also carries the input pair's gate network (the 75 kOhm source on `in`), the mirror pole near the crossover and the output pole, and the nulling zero nearly cancels against the second pole, so the model's two zeros went to whatever fitted best.

## Output stage alone

The nulling zero belongs to the output stage. Its output current is i = Y21 v(gate) + Y22 v(out) + Y23 v(bias), and

    Y21 = -(gm2 + s Cc (gm2 Rz - 1)) / (1 + s Cc Rz)

whatever loads the stage. The benches write the output stage's gate and its bias gate beside the probe's nets, and keep nothing but the output stage on the drive side of the cut (the buffer's 2 pF moved to the sense side). A third AC sweep drives a current into the stage's bias line (`ib_buf`, `ib_ota`), and the three sweeps give Y21, Y22 and Y23 at each frequency. We fit Y21 with one zero and two poles (the Rz Cc branch and one parasitic pole) over 0.1 to 10 times the crossover, and take fnd = gm2 / (2 pi CL) with gm2 from the fit and CL the sense side's capacitance at the crossover.

On the buffer at tt, 27 C the fit leaves 0.2% misfit and gives gm2 = 0.87 mS, Rz = 5.6 kOhm and Cc = 1.16 pF from its zero and pole, which are the drawn values. A one-zero, one-pole form left 9% misfit and moved the zero by a third.

The third sweep is there for the core. Its OTA's output sink follows `va` through its PTAT bias, and the sink's gate moves 1.7 to 1.9 times as much as the output stage's gate in the band (tt, 27 C). With the two loop-gain sweeps alone, the bias path can't be told apart from the zero: after Y22 is taken out, both gates follow the sense side, and a known-answer case with the bias gate driven by the loop came back with the zero anywhere from -23 to +12 times the crossover. With the bias sweep the same case reads the zero within 1% (`tests/cases/ampfit_cases.py`). On the buffer, whose bias stays quiet, the two-sweep and the three-sweep fits agree within 0.1%.

## Buffer

With the new fit and Rz = 5.2 kOhm (three 6.7 um units), `stb_buffer` gave fz at 2.44 to 2.87 times the crossover over the corners, below the window at ss_cold, 27 C. Three 5.9 um units (4.6 kOhm) gave 2.91 to 3.41 and cost 2 degrees of margin, so Rz is now three 6.3 um units (4.9 kOhm): fz 2.66 to 3.12, fnd 3.65 to 4.02 and 64.6 to 73.8 degrees (signoff sim of `stb_buffer` at the seven points that ran then, schematic).

## Core

At tt, 27 C (extracted core and OTA) the zero sits at 0.89, 0.80 and 0.75 MHz at codes 0, 8 and 15, while the crossover moves from 198 to 263 kHz, so fz_core reads 4.47, 3.45 and 2.86, and fnd_core 9.6 to 9.7. The OTA's bias follows Q1's current, which the trim sets: from code 0 to 15 gm1 and gm2 both rise by about 32%. The crossover rises with gm1, and with a fixed rppd Rz the zero falls as gm2 rises, since fz = gm2 / (2 pi Cc (gm2 Rz - 1)) with gm2 Rz near 2.8. `doc/notes/core-loop-bias.md` has the design side.
