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

## Still open

The guesses are taken at 27 C. At -40 and 125 C a few operating points still fail from them, and the fallback transient then stops on "Timestep too small" with ngspice naming Q1's npn13G2 instance; in the fourth full signoff run that was `stb_core` at ss, -40 C, and `psrr` at ff, -40 C. The same message ends two 10 ms ramps at -40 C and one 10 us ramp of a mismatch sample, and it came at the same instant with reltol 1e-3, with trap integration and with gmin 1e-10 (hand runs of `startup_slow` at tt, -40 C). Which runs fail moves with small changes of the circuit, because each change moves the guesses. Twice the operating point landed with `vbg` at 0.83 V (`stb_buffer` and `stb_core` at ss, 125 C), which the benches refuse. A ramp of the supply in the fallback transient (`optran ... 10u`) replaced an abrupt one, which stopped the same way more often.

`psrr` at ss, 125 C reads 6.9 dB at `vref` against 67.8 dB at `vbg` in the same run. Its operating point came from the fallback transient, and it passes `op_check.ctl` (vref 0.9054 V, 0.56 mV off `vbg`, npn on), so the cause is not known: a buffer node left unsettled by the transient, or a real loss of the buffer's rejection at that corner. It stays on `signoff/pending`.

## Benches that set their own temperature

`trim_tc` and `trim_steps` set 27 C in their control blocks, where the specification trims. signoff runs ss_cold at -40 C and ff_hot at 125 C and refused both decks there ("the deck ran at 27 C"; second full signoff run). The project's own trim rows now say `at = {temp = 27}`, so signoff runs `trim_steps` at 27 C and the deck no longer sets it. The locked rows of `trim_tc` can't say so; they are on `signoff/pending` with a 'tool:' reason, and `make tc-corners` runs the deck at ss and ff outside signoff.
