# Trimmed drift over 300 mismatch samples

`make mc-300` runs `trim_tc` at tt, 3.3 V over 300 fixed-seed mismatch samples: each sample is trimmed at 27 C to the code nearest 0.900 V and swept from -40 to 125 C. The runs below used the extracted core and OTA (the netlists that `make layout` builds) and the schematic trim tree, buffer and start-up.

## Result

The last run (`signoff sim signoff/bgr.toml trim_tc --corner tt --samples 300`, the design as committed) gave a value for all 300 samples.

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Worst sample |
| --- | --- | --- | --- | --- | --- |
| Box TC after trim (ppm/C) | 21.8 | 9.6 | | 50.7 | 58.9 (sample 228) |
| Lowest trimmed output (V) | 0.8970 | 0.0027 | 0.8889 | | 0.8904 (sample 269) |
| Highest trimmed output (V) | 0.9003 | 0.0021 | | 0.9067 | 0.9052 (sample 117) |
| Untrimmed output at 27 C (V) | 0.9013 | 0.0123 | 0.8644 | 0.9382 | 0.8601 to 0.9447 |

- No sample exceeds 60 ppm/C, against the specification's 80 ppm/C for the worst sample.
- The samples trimmed to codes 2 to 13, so the trim range does not limit any of them.
- The untrimmed spread (plus or minus 4.1% at 3 sigma) stays inside the trim range of plus or minus 6%.
- The 30 samples that CI runs (`tc_mc`, samples 1 to 30) reach 56.5 ppm/C at most.

## What set the worst samples

The first run of this note (before the changes below) reached 81.7 ppm/C at sample 210 and 79.4 at sample 169. A hand run of sample 210's signoff deck with the kit's mismatch switched off in groups of OTA devices (`mm_ok=0` on the extracted instances) gave 31.6 ppm/C with the input pair matched, 64.4 with the folding sinks matched, 86.4 with the mirror matched and 30.9 with the whole OTA matched: the input pair's offset, +1.16 mV, set that sample.

An offset adds to the ΔVBE of about 56 mV across the gain string, a constant rather than a PTAT term, so the trim at 27 C that puts the level back takes PTAT share away with it and leaves a slope. From the kit's mismatch parameters (4.5 mV um for hv PMOS and 7 mV um for hv NMOS threshold voltage) the OTA's offset has a sigma of about 0.34 mV: 0.25 mV from the input pair (650 um2 each), 0.20 mV from the folding sinks and 0.12 mV from the mirror.

The second cause showed once the pair changed. The fold nodes sit one cascode VGS below `vbc`, which came from a 1/77 NMOS stack in strong inversion. That VGS rises with temperature, while the tail falls with `va`, so at 125 C the fold nodes reached 0.93 V against a tail of 0.98 V. The pair ran with 0.05 V of VSD, its offset moved by 2 mV between 104 and 125 C, and the output fell by up to 18 mV at the hot end of the sweep. A stack of half the length (1/38) lowers the fold nodes by about 0.2 V, and the same deck then gave 24 ppm/C for sample 299 (120 before).

## Attempts

| Change | Worst of 300 | Other rows |
| --- | --- | --- |
| Before (pair 650 um2, `vbc` stack 1/77) | 81.7 ppm/C (sample 210); 79.4 (169) | all met as before |
| Pair 1300 um2 | 120.1 (sample 299), four samples over 80; the wider pair sits lower and ran out of VSD at 125 C | not run |
| Pair 1300 um2, `vbc` stack 1/38 | 66.5 (sample 10); sample 112 gave no value (below) | full signoff run: `pm_core` 46.9 deg at ff_hot, -40 C, 7 of 27 under 55; the pair's gate capacitance on the tap costs the core loop its margin |
| Pair 650 um2, `vbc` stack 1/38 (kept) | 58.9 (sample 228) | full signoff run (README) |

Each attempt was a `make layout` and the 300-sample run above, on the extracted OTA. The draw of a sample follows the instance order of the extracted netlist, which a new layout changes, so the sample numbers of different attempts are not the same draws.

## A sweep that did not start at its operating point

In the second attempt sample 112 read 578 ppm/C. Its trimmed operating point at 27 C gave 0.9021 V, but the DC sweep of temperature, which solves its own first point, started at 0.9828 V at the same 27 C and code and came back to the working state over several steps; the sweep down from 125 C and the one up from -40 C ended 2.3 and 0.4 mV away from it. Fresh operating points at each temperature gave a smooth curve (12.5 ppm/C). Tighter tolerances, `noopiter` and more gmin steps left the first point as it was.

`trim_tc` now holds the first point of each sweep to the checked operating point within 1 mV (`benches/sweep_start.ctl`, tests `sweep_start_*`), and a sweep that misses is replaced by fresh operating points at the same temperatures (`benches/drift.ctl`, `benches/temp_points.ctl`, test `temp_points_known`). In the last run every sweep started exactly at its operating point, and no sample needed the fresh points. The window was first 0.2 mV, but two operating points at the same code and temperature, solved from different starting points at `reltol=1e-4`, can differ by 0.21 mV (the model bench at tt, which then took the fresh points for a whole drift and ran four times as long).
