# Trimmed drift over 300 mismatch samples

`make mc-300` runs `trim_tc` at tt, 3.3 V over 300 fixed-seed mismatch samples: each sample is trimmed at 27 C to the code nearest 0.900 V and swept from -40 to 125 C. The run below used the extracted core and OTA (the netlists that `make layout` builds) and the schematic trim tree, buffer and start-up. All 300 samples gave a value.

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Worst sample |
| --- | --- | --- | --- | --- | --- |
| Box TC after trim (ppm/C) | 23.9 | 10.9 | | 56.6 | 81.7 (sample 210) |
| Lowest trimmed output (V) | 0.8966 | 0.0027 | 0.8884 | | 0.8885 (sample 169) |
| Highest trimmed output (V) | 0.9002 | 0.0020 | | 0.9062 | 0.9045 (sample 249) |
| Untrimmed output at 27 C (V) | 0.9019 | 0.0122 | 0.8652 | 0.9385 | 0.8612 to 0.9403 |

- Sample 210 misses the specification's 80 ppm/C for the worst mismatch sample: trimmed to code 5, it spans 0.8892 to 0.9013 V. Sample 169 reads 79.4 ppm/C, and the next largest is 57.0. Two samples of 300 exceed 60 ppm/C.
- The distribution of TC has a long tail above its mean, so the 3-sigma figure (56.6 ppm/C) says little about the worst of 300. The two outliers trimmed to codes 5 and 7, well inside the codes the 300 samples used (3 to 13), so the trim range does not limit them. What does is not yet analysed.
- The 30 samples that CI runs (`tc_mc`, samples 1 to 30) reach 41.2 ppm/C at most.
- The untrimmed spread (plus or minus 4.3% at 3 sigma) stays inside the trim range of plus or minus 6%.
