# Trimmed drift over 300 mismatch samples

`make mc-300` runs `trim_tc` at tt, 3.3 V over 300 fixed-seed mismatch samples: each sample is trimmed at 27 C to the code nearest 0.900 V and swept from -40 to 125 C. The run below used the extracted core and OTA (the netlists that `make layout` builds) and the schematic trim tree, buffer and start-up. All 300 samples gave a value.

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Worst sample |
| --- | --- | --- | --- | --- | --- |
| Box TC after trim (ppm/C) | 23.9 | 10.9 | | 56.6 | 81.7 (sample 210) |
| Lowest trimmed output (V) | 0.8966 | 0.0027 | 0.8884 | | 0.8885 (sample 169) |
| Highest trimmed output (V) | 0.9002 | 0.0020 | | 0.9062 | 0.9045 (sample 249) |
| Untrimmed output at 27 C (V) | 0.9019 | 0.0122 | 0.8652 | 0.9385 | 0.8612 to 0.9403 |

- Sample 210 misses the specification's 80 ppm/C for the worst mismatch sample: trimmed to code 5, it spans 0.8892 to 0.9013 V. Sample 169 reads 79.4 ppm/C, and the next largest is 57.0. Two samples of 300 exceed 60 ppm/C.
- The distribution of TC has a long tail above its mean, so the 3-sigma figure (56.6 ppm/C) says little about the worst of 300. The two outliers trimmed to codes 5 and 7, well inside the codes the 300 samples used (3 to 13), so the trim range does not limit them.
- The 30 samples that CI runs (`tc_mc`, samples 1 to 30) reach 41.2 ppm/C at most.
- The untrimmed spread (plus or minus 4.3% at 3 sigma) stays inside the trim range of plus or minus 6%.

## What limits the worst sample

A hand run of sample 210's signoff deck at code 5, swept from -40 to 125 C, shows the core OTA's input offset (vsel - vsa, which the loop holds at the OTA's own offset) at +1.16 mV, falling to +1.03 mV at 125 C, and vref falling from 0.9013 to 0.8894 V. Sample 5 of the same run sits at -0.46 mV and 15 ppm/C. An offset adds to the ΔVBE of about 56 mV across the gain string, a constant rather than a PTAT term, so the trim at 27 C that puts the level back takes PTAT share away with it and leaves a slope: 1.16 mV gives the 2.2% untrimmed error of sample 210 and, after the trim, about 0.07 mV/C, which is its 81.7 ppm/C.

From the kit's mismatch parameters (4.5 mV um for hv PMOS and 7 mV um for hv NMOS threshold voltage), the OTA's offset has a sigma of about 0.34 mV: 0.25 mV from the input pair (650 um2 each), 0.20 mV from the folding sinks (five 12/9.6 in series, at half of gm1) and 0.12 mV from the mirror (27 um2 at a tenth of gm1). Sample 210 sits at 3.4 sigma. Holding 80 ppm/C there with margin takes the sigma down by about a third, which means twice the pair's area (and twice its gate capacitance on a tap with about 100 kOhm behind it), twice the sinks' length and four times the mirror's, all in the drawn OTA. That is not built, and `tc-mc-300` stays on `signoff/pending`.
