# Core OTA: output stage and supply rejection

The core OTA drives `vgp`, the gate line of the PMOS mirror, which sits 1.0 to 1.5 V below vdd. A ripple on vdd that `vgp` does not follow lands on every mirror VSG, so with the core loop open `vgp` must follow vdd at 1 kHz to within 3%.

We use a PMOS common-source output (MO) whose gate node `x1` is the output of a folded first stage with a PMOS mirror load. Both `x1` and the mirror diode are referred to vdd. Above the OTA's dominant pole, Cc and Rz hold the output to `x1`, so the output follows vdd as well.

The other candidate was an NMOS common-source output with an NMOS cascode and a PMOS current-source load, after a plain PMOS pair with an NMOS mirror. It was dropped because Cc then returns to the NMOS gate node, which is referred to vss. The Miller loop holds the output to that node and the cascode does not change it.

| Output stage (block testbench, tt, 27 C, core mirror stand-in, inputs held at AC) | `vgp/vdd` at 1 kHz |
|---|---|
| PMOS common source, folded first stage (as built) | 1.003 |
| NMOS common source with NMOS cascode, PMOS load from ib | 0.0008 |

Both stages had the same input pair, Cc (8.7 pF) and Rz (27 kOhm). The scratch run was made with a stand-in of three 66/9 mirror gates and the loop's resistive feedback.
