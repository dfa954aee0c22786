# maypole-ref

maypole-ref is a buffered 0.900 V bandgap reference on IHP SG13G2 for 2 pF ADC reference inputs, from a 2.7 to 3.6 V supply over -40 to 125 C. A current-mode (Banba) core with a 3:24 npn13G2 pair makes a current of VBE/R2 plus ΔVBE/R_eff, and a third mirror leg turns it into 0.9 V across R3. A two-stage OTA closes the core loop, a 4-bit Kelvin tap on the PTAT-gain network trims it by ±6% in 0.8% steps, and a unity-gain two-stage buffer drives the load. Both amplifiers are compensated with a nulling resistor in series with Cc, Rz = 1/gm2 + 1/(3 gm1), so that the zero sits in the left half plane at three times the unity-gain frequency and gm2/CL at four times. Both are biased from npn units at Q1's VBE, a PTAT current, so that gm tracks Rz over temperature.

```
 vdd ──┬───────────────┬──────────────────────────┬─────────────────┐
 ┌─────┴──────┐  vgp ┌──┴──────────────────────┐ vbg ┌──────┴──────┐
 │ bgr_startup├─────►│ bgr_core                ├────►│ bgr_buffer  ├──► vref 0.900 V
 └─────▲──────┘      │ PMOS mirror, 3:24 npn,  │     └──────▲──────┘     (2 pF)
       └── vx, va ───┤ R1 / Rd taps, R2, R3    ├── ib_buf ──┘
                     └──┬───┬───────┬──────────┘
                     va │   │ tap[15:0]  │ ib_ota
                  ┌─────▼───┴──┐  ┌─────▼──────┐
       vgp ◄──────┤ bgr_ota    │◄─┤ bgr_trim   │◄── trim[3:0] (pins)
                  └────────────┘vsel└──────────┘
```

## Results

Figures of the schematic netlists (no cell is drawn or extracted yet) from `signoff run signoff/bgr.toml` as `make test` runs it, unless a row names `make tc-corners`. Corners: tt 3.3 V; ss_cold ss, 2.7 V, wcs resistors, capacitors and npn; ff_hot ff, 3.6 V, bcs. Open rows are listed with their reasons in `signoff/pending`.

| Row | Limit | Result | State |
|---|---|---|---|
| `vout_typ` | 0.8865 to 0.9135 V at tt, 27 C | 0.9010 V | met |
| `vout_corners` | 0.8325 to 0.9675 V | 0.8924 to 0.9057 V | met |
| `tc` | at most 60 ppm/C after one trim at 27 C | tt 14.6 to 15.0; ss 20.3 to 20.6 and ff 38.0 to 38.9 (`make tc-corners`) | open: signoff refuses the ss and ff runs |
| `tc_mc` | at most 80 ppm/C, 30 samples | 11.0 to 45.3 | met |
| `vout_low`, `vout_high` | 0.8865 to 0.9135 V after trim | tt 0.8987 to 0.9011 V; ss and ff 0.8924 to 0.8986 V (`make tc-corners`) | open: as `tc` |
| `vout_low_mc`, `vout_high_mc` | 0.8865 to 0.9135 V, 30 samples | 0.8918 to 0.9035 V | met |
| `vout_untrimmed` (stretch) | reported | 0.8645 to 0.9244 V over 30 samples | reported |
| `pm_buffer` | at least 60 deg | 65.0 to 74.5 deg in 8 of 9 runs | open: ss_cold, 125 C refused (operating point at 0.83 V) |
| `pm_core` | at least 55 deg | 56.2 to 74.9 deg, codes 0, 8, 15, in 7 of 9 runs | open: no operating point at ss_cold, -40 and 125 C |
| `startup` | at most 20 us | tt 11.4 to 15.2 us, ss 14.4 to 16.3 us, ff 10.4 to 14.2 us | met |
| `startup_mc` | at most 20 us, 8 samples at -40 and 125 C | 11.4 to 15.2 us in 15 of 16 samples | open: one sample stops on Timestep too small |
| `psrr` | at least 50 dB at 1 kHz | 62.0 to 68.8 dB in 7 of 9 runs; 6.9 dB at ss_cold, 125 C | open: see `signoff/pending` |
| `idd` | at most 200 uA at tt, 27 C | 127.9 uA | met |
| `model` | within 1.5 mV | no model yet | open |
| `gbw_buffer` (stretch) | at least 10 MHz | 10.2 to 13.5 MHz in 8 of 9 runs | reported |
| `kick` (stretch) | at most 0.1 mV after 1 us | 0.2 uV or less at the three corners | reported |
| `trim_step_max`, `trim_monotonic` | steps 0.1 to 0.9% | 0.78 to 0.87% | met |
| `trim_span_low`, `trim_span_high` | at least 6% | 6.16 to 6.23% | met |
| `startup_slow` | 0.8325 to 0.9675 V after a 10 ms ramp | 0.892 to 0.906 V in 7 of 9 runs | open: two runs stop on Timestep too small at -40 C |
| `startup_dead`, `startup_dead_mc` | 0.8325 to 0.9675 V after release from zero current | 0.878 to 0.912 V | met |
| `vref_peak_v` (printed, no row) | none | 2.19 to 2.87 V for about 1 us in the 10 us ramp | open in `doc/design_review.rst` |
| `fz_buffer`, `fnd_buffer` | 2.5 to 3.5; at least 3.5 | 2.66 to 3.22; 4.19 to 4.65 in 8 of 9 runs | open: as `pm_buffer` |
| `fz_core`, `fnd_core` | 2.5 to 3.5; at least 4.5 | 2.72 to 5.92; 5.89 to 9.78 in 7 of 9 runs | `fz_core` missed; as `pm_core` |

The rows from `trim_step_max` on are the project's own (`signoff/bgr.toml`). A whole `bash .ci/run` took 5 min 9 s on 8 cores from a clean clone.

## Running it

The machine needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make sim     # the whole reference at typical: vref, supply current, start-up time, trimmed TC
make test    # the measurement tests in tests/cases, then signoff run signoff/bgr.toml
```

`bash .ci/run` is what CI runs: it installs what is missing, runs `make test` and prints `signoff/pending`.

Design runs outside CI:

| Target | Run |
|---|---|
| `make npn-sweep` | Q1/Q2 and the resistor units around an ideal loop, -40 to 125 C, codes 0, 8 and 15 |
| `make trim-table` | output at all 16 codes at 27 C, tt, 3.3 V |
| `make dead-start` | release from the zero-current state at tt, -40, 27 and 125 C |
| `make mc-300` | trim_tc over 300 mismatch samples (not yet recorded) |
| `make tc-corners` | trim_tc at the ss and ff process corners, 2.7, 3.3 and 3.6 V, trimmed at 27 C, outside signoff (part of `make test`; see below) |

## Blocks

| Block | Ports | File |
|---|---|---|
| `bgr_top` | `vdd vss trim0 trim1 trim2 trim3 vref` | `spice/bgr_top.spice` |
| `bgr_core` | `vdd vss vgp va tap0 … tap15 vbg vx ib_ota ib_buf` | `spice/bgr_core.spice`, resistor strings typed out by `spice/gen_units.py` into `spice/bgr_units.spice` |
| `bgr_trim` | `vdd vss trim0 … trim3 tap0 … tap15 va vsel vsa` | `spice/bgr_trim.spice` |
| `bgr_ota` | `vdd vss inp inn out ib run` | `spice/bgr_ota.spice` |
| `bgr_buffer` | `vdd vss in fb out ib` | `spice/bgr_buffer.spice` |
| `bgr_startup` | `vdd vss vgp vx va run` | `spice/bgr_startup.spice` |

`run` is the one port that the architecture's table does not have: the start-up drives it low while its pull-down is on, and the OTA's output stage is held off until it rises, so that no offset of the OTA can hold the core in the npn-off state (`doc/notes/core-startup.md`). `vsa` is `va` through a dummy path of the same four switches as the selected tap, so both OTA inputs see the same series resistance. The buffer's `fb` is its inverting input, tied to `vref` at the top level, which lets the stability bench break the loop there. Trim pins are CMOS inputs referred to vdd and are driven rail to rail; weak pulls give code 8 (1000b) when they are left open.

## Verification

Benches are plain ngspice decks in `benches/`, run by `signoff` at the corners of `signoff/bgr.limits.toml` (tt, 3.3 V, 27 C; ss, 2.7 V, -40 C with wcs resistors, capacitors and npn; ff, 3.6 V, 125 C with bcs) and, where a row asks, at -40, 27 and 125 C and over fixed-seed mismatch samples. Shared measurement steps are `.ctl` files in `benches/`, and each has a test in `tests/cases` with a known answer and a case that must fail.

| Bench | Analysis | Prints |
|---|---|---|
| `trim_tc` | DC: binary search at 27 C for the code nearest 0.900 V, then 27 to 125 C and 27 to -40 C at that code | `code tc_ppm vout_min_v vout_max_v vout_untrimmed_v iq1_ua` |
| `trim_steps` | DC: all 16 codes at 27 C | `trim_step_max_pct trim_step_min_pct trim_span_low_pct trim_span_high_pct` |
| `startup` | transient: 10 us ramp of vdd, code 8, 2 pF | `t_settle_us vout_v idd_ua vref_peak_v` |
| `startup_slow` | transient: 10 ms ramp | `vout_slow_v` |
| `startup_dead` | transient: release of `vgp` from vdd with the supply up | `vout_dead_v t_release_us` |
| `stb_buffer` | AC loop gain at the buffer's `fb`, Tian's method, loop closed at DC | `pm_deg ugf_mhz fz_ratio fnd_ratio` |
| `stb_core` | AC loop gain at `vgp`, codes 0, 8 and 15 | `pm_deg ugf_mhz fz_ratio fnd_ratio` |
| `psrr` | AC from vdd to `vref` and to `vbg` | `psrr_1k_db psrr_core_1k_db` |
| `kick` | transient: 100 fC into the 2 pF load | `err_1us_mv` |

The DC and AC benches start Newton from `benches/op_nodeset.inc`, the nets of a settled power-up at 2.7 and 3.6 V written as straight lines in vdd, which `sim/gen_nodeset.py` types out and `make units` checks (`doc/notes/bench-operating-point.md`).

`signoff` runs each corner at its own temperature, so at ss_cold and ff_hot it refuses `trim_tc`, which trims at 27 C as the specification asks and then sweeps -40 to 125 C itself. The rows `tc`, `vout_low` and `vout_high` at those two corners therefore stay in `signoff/pending` with a reason that starts with 'tool:', and `make tc-corners` runs the same deck at those process corners with ngspice (`sim/run.sh`) and prints its figures, which the pending rows quote.

Every start-up run checks, before it prints any figure, that `vref` ended between 0.8325 and 0.9675 V, that the npn conduct (`vx - va` of at least 50 mV) and that the buffer balances within 5 mV, so a part that stalls can't pass on its own final value. `psrr`, `kick` and `stb_buffer` apply the same check (`benches/op_check.ctl`) to their operating point. `t_settle_us` counts from the start of the ramp to the last time `vref` leaves 1% of its final value; idle current is taken from the settled transient.

The layout rules LU.b (N+ within 20 um of a substrate tie) and the wide-metal spacing rules are judged by the kit's DRC deck, which `signoff`'s drc runs on every drawn cell. The project writes no second checker of them. No cell is drawn yet.

Design notes, one for each failure met on the way, are in `doc/notes/`, and the design review with the test or run for each finding is `doc/design_review.rst`.
