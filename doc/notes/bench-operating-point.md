# Operating points of the whole reference

The DC benches (`trim_tc`, `trim_steps`) and the AC benches start from an operating point of the whole reference, which has a zero-current state besides the working one and three loops (core, buffer, start-up).

## What went wrong

- With ngspice's default `optran` of 10 us, an operating point that Newton, gmin and source stepping could not find came from a transient that stopped halfway through power-up. At tt, 2.7 V, twelve of the sixteen codes then read 0.822 V whatever the tap, which the bench took for real outputs (first signoff sim of `trim_tc` at tt).
- A single DC sweep of the temperature from -40 C landed in the zero-current state part of the way through (vout_min 0.640 V at tt, 3.3 V).
- A DC sweep that walked the codes, first by one stepped source and then in Gray order with one pin ramping at a time, stopped with "Timestep too small" on an npn13G2 where a trim inverter flips.

## What the benches do now

- `optran 1 1 1 100n 300u 0`: the fallback transient runs 300 us, long enough for the start-up and both loops to settle.
- `trim_tc` finds the code nearest 0.900 V by a binary search of fresh operating points (five or six of them), refuses any point where Q1 carries less than 1 uA, and sweeps the temperature from 27 C up to 125 C and from 27 C down to -40 C at that code.
- `trim_steps` solves all 16 codes at 27 C, for the step and span rows.

Each fresh operating point with the project's OTA takes 10 to 40 s (gmin or source stepping), against about 2 s with a plain two-stage OTA of the same input pair. This sets most of CI's run time.

A `save` line naming Q1's collector current, ahead of the first operating point, made that operating point fail outright at tt in `trim_tc` ("Transient op failed", trouble with an npn13G2), while the same deck without it converged at every code. The DC benches save everything now; the sweeps judge the npn by the sense voltage `vx - va` instead of the device current, which a sweep does not keep.
