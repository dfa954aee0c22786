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

The datasheet, `doc/datasheet.md`, gives every row at each corner with its margin, the mismatch figures, the trim procedure and the plots. Figures from `signoff run signoff/bgr.toml` as `make test` runs it: the core and its OTA are the drawn cells, simulated from their extracted netlists (Magic's extraction, capacitance only), while the trim tree, buffer and start-up are schematic. Rows marked (schematic) are the buffer's alone. Corners: tt 3.3 V; ss_cold ss, 2.7 V, wcs resistors, capacitors and npn; ff_hot ff, 3.6 V, bcs. Every open row is on `signoff/pending` with its reason.

| Row | Limit | Result | State |
|---|---|---|---|
| `vout_typ` | 0.8865 to 0.9135 V at tt, 27 C | 0.9010 V | met |
| `vout_corners` | 0.8325 to 0.9675 V | 0.8936 to 0.9057 V | met |
| `tc` | at most 60 ppm/C after one trim at 27 C | 14.3 to 28.4 ppm/C at nine process and supply points | met |
| `tc_mc` | at most 80 ppm/C, 30 samples | 10.1 to 56.5 ppm/C | met |
| `vout_low`, `vout_high` | 0.8865 to 0.9135 V after trim | 0.8936 to 0.9010 V | met |
| `vout_low_mc`, `vout_high_mc` | 0.8865 to 0.9135 V, 30 samples | 0.8927 to 0.9049 V | met |
| `vout_untrimmed` (stretch) | reported | 0.8733 to 0.9317 V over 30 samples | reported |
| `pm_buffer` (schematic) | at least 60 deg | 64.5 to 73.8 deg | met |
| `pm_core` | at least 55 deg | 59.4 to 67.7 deg at codes 0, 8 and 15 | met |
| `startup` | at most 20 us | 11.3 to 18.0 us | met |
| `startup_mc` | at most 20 us, 8 samples at -40 and 125 C | 11.6 to 14.9 us | met |
| `psrr` | at least 50 dB at 1 kHz | 56.2 to 66.4 dB | met |
| `idd` | at most 200 uA at tt, 27 C | 127.9 uA | met |
| `model` | within 1.5 mV | 0.44, 0.50 and 0.64 mV at tt, ss_cold and ff_hot | met |
| `gbw_buffer` (stretch) | at least 10 MHz | 10.4 to 14.0 MHz | reported |
| `kick` (stretch) | at most 0.1 mV after 1 us | 1 uV or less | reported |
| `trim_step_max`, `trim_monotonic` | steps 0.1 to 0.9% | 0.78 to 0.87% | met |
| `trim_span_low`, `trim_span_high` | at least 6% | 6.17 to 6.23% | met |
| `startup_peak`, `startup_peak_mc` | at most 1.0 V | 2.18 to 3.01 V | missed |
| `startup_slow` | 0.8325 to 0.9675 V after a 10 ms ramp | 0.8936 to 0.9057 V | met |
| `startup_dead`, `startup_dead_mc` | 0.8325 to 0.9675 V after release from zero current | 0.8916 to 0.9186 V | met |
| `fz_buffer`, `fnd_buffer` (schematic) | 2.5 to 3.5; at least 3.5 | 2.66 to 3.12; 3.65 to 4.02 | met |
| `fz_core` | 2.5 to 3.5 | 2.61 to 5.45 at codes 0, 8 and 15, 13 of 27 outside | missed |
| `fnd_core` | at least 4.5 | 7.7 to 12.7 | met |

The rows from `trim_step_max` on are the project's own (`signoff/bgr.toml`). The drawn cells have configurations of their own, which end SIGNOFF PASS:

| Configuration | Row | Result |
|---|---|---|
| `signoff/bgr_core.toml` | `vbg_block`: vbg of the core alone where tap8 balances va, 0.8325 to 0.9675 V | 0.8970 to 0.9039 V (extracted); drc, lvs, pex; fault `q2_open` caught by lvs |
| `signoff/bgr_ota.toml` | `ota_gain`: open-loop gain into 6.5 pF, at least 90 dB | 112.8 to 140.7 dB (extracted); drc, lvs, pex |

`signoff run signoff/bgr.toml --release`, tried on a clean clone of this design (commit 24d8b9c), ended `SIGNOFF FAIL` with 25 of 28 spec items passed and faults 3 of 3 caught: the release bars admit no open row, and `startup_peak`, `startup_peak_mc` and `fz_core` carry no `out_of_reach` records in the locked file, which only the lock can add. Its lock check was not applicable there, since a clone in a temporary folder has no shared lock beside it.

A whole `bash .ci/run` from a clean clone took 16 min 13 s on 8 cores before the model bench and its planted fault were added (commit 6d763ab). Each adds about two minutes a corner, to the spec rows and to the fault runs.

Outside CI: `make mc-300` (300 samples of `trim_tc`, `doc/notes/mc-300.md`) gives at most 58.9 ppm/C, no sample over 60; `make crossings` (`doc/notes/crossings.md`) gives a value at every crossing, and the buffer's margin and placement hold at all of them.

## Running it

The machine needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make layout  # the two drawn cells in build/layout, and the core's netlist for simulation
make sim     # the whole reference at typical: vref, supply current, start-up time, trimmed TC
make test    # the measurement tests in tests/cases, LU.b, then signoff run on every configuration
```

`bash .ci/run` is what CI runs: it installs what is missing, runs `make test` and prints `signoff/pending`. The machine also needs Magic, netgen and KLayout, Icarus Verilog and Verilator, and Python 3 with numpy and the klayout module.

Design runs outside CI:

| Target | Run |
|---|---|
| `make npn-sweep` | Q1/Q2 and the resistor units around an ideal loop, -40 to 125 C, codes 0, 8 and 15 |
| `make trim-table` | output at all 16 codes at 27 C, tt, 3.3 V |
| `make dead-start` | release from the zero-current state at tt, -40, 27 and 125 C |
| `make mc-300` | trim_tc over 300 mismatch samples at tt (`doc/notes/mc-300.md`) |
| `make crossings` | each block's shortest bench where the specification's ranges cross (`doc/notes/crossings.md`) |
| `make plots` | `doc/bgr_core.png` and `doc/bgr_ota.png` from the built GDS, and the datasheet's plots in `doc/plots/` from the last `signoff run` |
| `python3 sim/datasheet_table.py` | the datasheet's table of rows from the last `signoff run` |

## Model

`model/bgr_ref.sv` is a real-number SystemVerilog model of the whole reference for chip-level simulation, with ports `vdd` (real, V), `trim[3:0]`, `temp_c` (real, junction temperature in C) and `vref` (real, V). It solves this core's loop at each temperature and code from parameters that the `model` bench measures in block runs at each corner, and it adds line regulation, the start-up delay and the buffer's second-order settling in explicit 1 ns steps (`doc/notes/model.md`). It reads its parameters at time 0 from the file named by `+params=FILE`; `tests/cases/bgr_ref_tt.params` is a set at tt, and a bench run leaves the set of its corner in its run folder as `bgr_ref.params`. The same sources run in both simulators:

```
make model-icarus     # iverilog -g2012, then vvp with +params=tests/cases/bgr_ref_tt.params
make model-verilator  # verilator --binary --timing -Wall, then the built testbench
make model-test       # both, and a missing and a garbled parameter file, which must stop both
```

This IP has no digital logic: the four trim pins drive the pass-switch tree of `bgr_trim` through inverters, so no logic bench, synthesis or place-and-route flow applies.

## Blocks

| Block | Ports | File |
|---|---|---|
| `bgr_top` | `vdd vss trim0 trim1 trim2 trim3 vref` | `spice/bgr_top.spice` |
| `bgr_core` | `vdd vss vgp va tap0 … tap15 vbg vx ib_ota ib_buf` | `spice/bgr_core.spice`, resistor strings typed out by `spice/gen_units.py` into `spice/bgr_units.spice`; layout `layout/bgr_core.tcl` |
| `bgr_trim` | `vdd vss trim0 … trim3 tap0 … tap15 va vsel vsa` | `spice/bgr_trim.spice` |
| `bgr_ota` | `vdd vss inp inn out ib run` | `spice/bgr_ota.spice`; layout `layout/bgr_ota.tcl` |
| `bgr_buffer` | `vdd vss in fb out ib` | `spice/bgr_buffer.spice` |
| `bgr_startup` | `vdd vss vgp vx va run` | `spice/bgr_startup.spice` |

`run` is the one port that the architecture's table does not have: the start-up drives it low while its pull-down is on, and the OTA's output stage is held off until it rises, so that no offset of the OTA can hold the core in the npn-off state (`doc/notes/core-startup.md`). `vsa` is `va` through a dummy path of the same four switches as the selected tap, so both OTA inputs see the same series resistance. The buffer's `fb` is its inverting input, tied to `vref` at the top level, which lets the stability bench break the loop there. Trim pins are CMOS inputs referred to vdd and are driven rail to rail; weak pulls give code 8 (1000b) when they are left open.

## Verification

Benches are plain ngspice decks in `benches/`, run by `signoff` at the corners of `signoff/bgr.limits.toml` (tt, 3.3 V, 27 C; ss, 2.7 V, -40 C with wcs resistors, capacitors and npn; ff, 3.6 V, 125 C with bcs) and, where a row asks, at -40, 27 and 125 C and over fixed-seed mismatch samples. Shared measurement steps are `.ctl` files in `benches/`, and each has a test in `tests/cases` with a known answer and a case that must fail.

| Bench | Analysis | Prints |
|---|---|---|
| `trim_tc` | DC: binary search at 27 C for the code nearest 0.900 V, then 27 to 125 C and 27 to -40 C at that code | `code tc_ppm vout_min_v vout_max_v vout_untrimmed_v sense_mv` |
| `trim_steps` | DC: all 16 codes at 27 C | `trim_step_max_pct trim_step_min_pct trim_span_low_pct trim_span_high_pct` |
| `startup` | transient: 10 us ramp of vdd, code 8, 2 pF | `t_settle_us vout_v idd_ua vref_peak_v` |
| `startup_slow` | transient: 10 ms ramp | `vout_slow_v vref_peak_v` |
| `startup_dead` | transient: release of `vgp` from vdd with the supply up | `vout_dead_v vref_peak_v t_release_us` |
| `stb_buffer` | AC loop gain at the buffer's `fb`, Tian's method, loop closed at DC, and a sweep into `ib_buf`; `benches/ampfit.py` after the run | `pm_deg ugf_mhz fz_ratio fnd_ratio` |
| `stb_core` | AC loop gain at `vgp` and a sweep into `ib_ota`, codes 0, 8 and 15; `benches/ampfit.py` after the run | `pm_deg ugf_mhz fz_ratio fnd_ratio` |
| `core_block` | DC: `bgr_core` alone, gate line swept from the bench, vbg where tap8 balances va | `vbg_v` |
| `ota_block` | AC: `bgr_ota` alone into 6.5 pF, loop closed at DC only | `ota_gain_db` |
| `psrr` | AC from vdd to `vref` and to `vbg` | `psrr_1k_db psrr_core_1k_db` |
| `kick` | transient: 100 fC into the 2 pF load | `err_1us_mv` |
| `model` | command `benches/model.py`: block runs for the model's parameters, the whole reference trimmed and swept, the model under Icarus and Verilator | `model_err_mv` |

The DC and AC benches start Newton from `benches/op_nodeset.inc`, the nets of a settled power-up at 2.7 and 3.6 V written as straight lines in vdd, which `sim/gen_nodeset.py` types out and `make units` checks (`doc/notes/bench-operating-point.md`).

`trim_tc` trims at 27 C as the specification asks and then sweeps -40 to 125 C itself, so its rows run it at 27 C at each process corner and supply. Each sweep must start at the operating point that the trim search checked, or it is replaced by fresh operating points at the same temperatures (`doc/notes/mc-300.md`).

Every figure is judged at the operating point of the analysis that made it. Every start-up run checks, before it prints any figure, that `vref` ended between 0.8325 and 0.9675 V, that the npn conduct (`vx - va` of at least 50 mV) and that the buffer balances within 5 mV, so a part that stalls can't pass on its own final value (`benches/op_check.ctl`). `kick` applies the same check to its own transient, and each AC sweep to its own operating point, read by probes whose ac value is the dc level of a net (`benches/op_ac.ctl`). The benches judge nets only, never devices by name, because extraction renames devices. `t_settle_us` counts from the start of the ramp to the last time `vref` leaves 1% of its final value; idle current is taken from the settled transient.

The nulling zero and the second pole of each amplifier come from its stability bench. Besides the loop-gain probe's two sweeps, a third sweep drives a current into the output stage's bias line, and the three give the output stage's transadmittance Y21 from its gate to its output current at each frequency. `benches/ampfit.py` fits the zero of Y21 and takes the second pole as gm2/(2 pi CL), with CL the capacitance on the sense side of the cut (tests in `tests/cases/ampfit_cases.py`, `doc/notes/compensation-fit.md`). Each loop-gain sweep starts from a reset circuit, because a second operating point after ngspice's ramped fallback transient solved with every source at zero (`doc/notes/bench-operating-point.md`).

Planted faults are patches applied to a copy by signoff: `cc_slip` (the buffer's Cc at a tenth, caught by `pm_buffer`), `rz_short` (Cc wired past the buffer's Rz, caught by `fz_buffer`) and `trim_order` (the trim pins reversed inside `bgr_trim`, caught by `model`) in `signoff/bgr.toml`, and `q2_open` (one Q2 unit left unconnected in the layout script, caught by lvs) in `signoff/bgr_core.toml`.

## Layout

`bgr_core` and `bgr_ota` are drawn by one Magic Tcl script each, from the kit's device generators (the npn13G2 from the kit's cell library), and `make layout` writes their GDS to `build/layout`. signoff's drc (the kit's deck), lvs and pex run on both in CI.

| Cell | Size | Matching |
|---|---|---|
| `bgr_core` | 283.4 x 181.4 um | the 27 matched npn in one common-centroid array with Q1's three at its centre and a dummy ring; mirror fingers interleaved 1234321 three times with end dummies; resistor rows of one rppd unit with R3 in the centre row, R2a and R2b symmetric about it and dummy units at the row ends |
| `bgr_ota` | 228.9 x 104.8 um | input pair in one diffusion of ABBA fingers with end dummies, inside its own ring; folding sinks interleaved; Cc in two halves of 87 x 43.5 um (the kit's largest MIM is 5625 um2) |

The whole-circuit rows simulate the core from `build/extracted_own/bgr_core.spice`: Magic's extraction with `selft=0` put back on every npn13G2 and the shorted dummies left out. Extraction keeps no instance parameters, and the kit's self-heating default and the shorted dummy npn both stop operating points (`doc/notes/npn-transient.md`). The dummies carry no current, and signoff's lvs drops them too.

LU.b asks every part of an N+ area outside a well to lie within 20 um of a substrate tie. The kit's deck, which signoff's drc runs, tests only that the area touches that zone, so `make lub` runs the project's own check, `layout/check_lub.py`, on both cells; `tests/cases/lub_run.sh` holds its tests. The wide-metal spacing rules are in the kit's deck as the specification states them, and signoff's drc judges them; the project writes no second checker of them. `doc/bgr_core.png` and `doc/bgr_ota.png` are made by `make plots`.

Design notes, one for each failure met on the way, are in `doc/notes/`, and the design review with the test or run for each finding is `doc/design_review.rst`.
