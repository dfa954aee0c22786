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

Each fresh operating point with the project's OTA took 10 to 40 s (gmin or source stepping), against about 2 s with a plain two-stage OTA of the same input pair. In the first full signoff run, 17 of the 30 mismatch samples of `trim_tc` gave no value: Newton, gmin and source stepping failed, and the fallback transient stopped with "Timestep too small" on Q1.

## Starting guesses from a settled power-up

`sim/gen_nodeset.py` runs the 10 us power-up of `bgr_top` at tt, 27 C, at 2.7 and at 3.6 V, takes the last point of each and types out a `.nodeset` for every net of the blocks as a straight line in vdd through the two (`benches/op_nodeset.inc`; `op_nodeset_cells.inc` for the stability benches, which wire the blocks at their own top level). A first version took one point at 3.3 V and wrote the nets above half the supply from vdd down; after the OTA lost its limiter cascodes, Newton then failed at every code at tt, 2.7 V (third full signoff run), and with the fitted lines the same operating points converged at once (hand runs of codes 7, 8 and 11). The trim inverters' nets are left out: with them in, the guesses for code 8 were exactly wrong at code 7, and that operating point failed every method (hand run at tt). `make units` types the files again and compares them.

With the guesses, plain Newton converged at once at every code, corner and sample of `trim_tc`: all 39 runs gave a value and none fell back to the transient, and the whole signoff run took 12 minutes instead of 30 (second full signoff run).

A `save` line naming Q1's collector current, ahead of the first operating point, made that operating point fail outright at tt in `trim_tc` ("Transient op failed", trouble with an npn13G2), while the same deck without it converged at every code. The DC benches save everything now; the sweeps judge the npn by the sense voltage `vx - va` instead of the device current, which a sweep does not keep.

## The analysis solves its own point

`psrr` at ss, 125 C read 6.9 dB at `vref` against 67.8 dB at `vbg`. Its `op` had passed the operating-point check (vref 0.9054 V, npn on), but `ac` solved its own operating point again, and with `keepopinfo` every bias device of that point carried no current (Q1 at -2e-46 A): the figure was the zero-current state's. An earlier `op` says nothing about the point that an `ac`, `dc` or `tran` used.

- Each AC bench now carries three probes, B sources that multiply `vref`, `vbg` and `vx - va` by a tick source of dc 0 and ac 1. The ac value of a probe is its net's dc level at the point that the sweep itself used, read by nets alone, so it survives extraction. `benches/op_ac.ctl` reads them from the sweep's plot and holds them to `op_check.ctl`. `loopgain.ctl` does so after each of its two sweeps, and the stability benches after their open-loop sweep.
- `kick` judges the state of its own transient just before the kick.
- The DC benches read `vref` and `vx - va` from the `op` or the sweep that makes the figure.
- `tests/cases/op_ac_moved.sp` must fail: its `op` is the working state, then a source moves, so the `ac` lands elsewhere. `op_ac_known.sp` reads the ac point back where the `op` before it sat somewhere else.

With that, `psrr` at ss_cold, 125 C read 69.2 dB at a checked point (signoff sim, schematic).

## Nets that extraction renames

A nodeset on a net that the netlist does not have stops ngspice. Extraction merges rppd units in series and gives the nets between them generated names, so `sim/gen_nodeset.py` leaves out every net that only joins rppd units (the OTA's and the buffer's Rz strings).

## Benches that set their own temperature

`trim_tc` and `trim_steps` trim at 27 C, where the specification trims, and every row that runs them says `at = {temp = 27}`; `trim_tc` sweeps -40 to 125 C itself. The locked file first ran the `trim_tc` rows at the corner's own temperature, which signoff refused ("the deck ran at 27 C"), and now runs them at 27 C at each process corner and supply.

## A second sweep after optran

`loopgain.ctl` runs two AC sweeps, and each solves its own operating point. At ss_cold, 125 C, `stb_buffer`'s first point needed optran's transient (Newton, gmin and source stepping failed), which found the working state (vref 0.9054 V). The second sweep's point then converged by plain Newton to the all-zero state, every node at about 1e-38 V, and `op_ac.ctl` refused it. The same deck with `reset` before the second sweep, or with optran's supply ramp set to 0, solved the second point exactly as the first (73.6 degrees, hand runs of the signoff deck). After optran's ramped transient, ngspice solves the next operating point with the sources still at the ramp's start. `option ramptime=0` before the second sweep, and optran without source stepping, did not help. At tt, -40 C the second point of `stb_buffer` failed every method where the first had converged by source stepping, so the two points also started from different states.

`loopgain.ctl` now resets the circuit before each sweep. A reset undoes `alter`, so `stb_core` sets its trim code by `alterparam`, which the reset keeps. At ss_cold, 125 C the transient with the 10 us ramp then stopped on "Timestep too small" at an npn for code 0 of `stb_core`, and without the ramp it ran through. Every bench now falls back to a transient with the supply switched on at once (`benches/op_fallback.ctl`). The DC benches had met the same trap: `trim_steps` runs sixteen operating points in a row, and at fs, 125 C and at ss with best-case passives, -40 C (`make crossings`) it gave no value with the ramp and ran through without it (hand runs of `sim/run.sh`). With both, `stb_buffer` gave a value at all nine points (tt, -40 C: 68.8 degrees) and `stb_core` at ss_cold, 125 C (62.6 to 63.9 degrees), where neither had before.

`op_check.ctl` first held every bench to the output window of code 8. At 125 C code 0 of `stb_core` sits at 0.819 to 0.830 V, a working state below 0.8325 V, so a bench at another code sets `op_trim_span` (0.06 for codes 0 and 15) and the window widens by that fraction (tests `op_check_span`, `op_check_span_low`).
