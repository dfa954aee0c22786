# Core loop: phase lost at the selected tap

The core OTA was first sized against a stand-in of the core: three 66/9 mirror gates and resistors for the selected tap (15 kOhm) and for node A (6 kOhm), with 1.5 pF on the tap. With Cc at 6.5 pF it crossed over near 0.5 MHz with 75 to 80 degrees of margin at tt, ss and ff.

On the real core the margin fell to 51 degrees at tt, 27 C, code 8, and to 40 degrees at ff, 3.6 V, -40 C. The feedback factor itself lags: 36 degrees at 500 kHz and 68 degrees at 1 MHz.

## Cause

The selected tap sits inside the PTAT-gain divider with about 100 kOhm behind it, and it drives the OTA's inp through the switch tree. The input device (650 um2) loads it with about 1 pF, most of it gate to n-well while the well sat at vdd, and that puts a pole near 1 MHz. The loop gain is the difference of the tap and node A responses, and node A has no such pole, so the difference lags more than the tap does. With input devices a tenth of the size, the lag at 500 kHz halved (scratch run, tt).

## Fix

- The input pair's well is tied to the tail. The tail follows the common mode of `vsel` and `vsa`, which move together, so the gate-to-well capacitance is largely bootstrapped. Margin at tt, 27 C, code 8 went from 51 to 62 degrees, and the lag of the feedback factor at 500 kHz from 36 to 27 degrees.
- Cc went from 6.5 to 8.7 pF, which moves the crossover from 0.46 to 0.34 MHz at tt, 27 C, code 8, and the margin to 73 degrees there. Rz keeps its 11 units, because the zero over the crossover does not depend on Cc.

Offset does not allow a smaller input pair. The pole at the tap also depends on the tap impedance and the tree, which belong to the core and the trim selector.

## Spread of the zero

The crossover follows the feedback factor, which moves with the mirror's gm over temperature and with the tap over the code, while the zero is fixed by Rz, Cc, gm1 and gm2. Over codes 0 to 15 and -40 to 125 C the zero therefore moves between about 2.4 and 5.2 times the crossover (signoff sim of stb_core at tt, ss_cold and ff_hot), and the 2.5 to 3.5 window of `fz_core` is not met at code 0 when hot or at code 15 when cold. Rz is an rppd string and cannot follow the code.
