# Crossings of the specification's ranges

`make crossings` runs each block's shortest bench once at the points where the specification's ranges cross, outside signoff and outside CI: slow MOS, cold, at the high supply; fast MOS, hot, at the low supply; slow MOS with best-case passives (resistors, capacitors and npn) and fast MOS with worst-case ones; and the kit's skewed sf and fs MOS corners at both ends of temperature. It uses the schematic netlists (`sim/run.sh`), so the OTA and the core are not the extracted ones here. The figures below are from one run of the target; `build/crossings.txt` holds them all.

| Point | core_block vbg (V) | ota_block gain (dB) | stb_buffer PM (deg), fz, fnd | startup t_settle (us), peak (V) | trim_steps max step, spans (%) |
| --- | --- | --- | --- | --- | --- |
| ss, wcs, 3.6 V, -40 C | 0.9039 | 135.6 | 72.6, 2.86, 3.47 | 11.6, 2.91 | 0.67, 4.76 / 4.75 |
| ff, bcs, 2.7 V, 125 C | 0.8970 | 114.4 | 66.3, 1.94, 1.88 | 13.8, 2.07 | 1.11, 8.20 / 7.65 |
| ss, bcs, 2.7 V, -40 C | 0.8981 | 140.8 | 65.4, 2.69, 2.39 | 13.6, 2.19 | no value |
| ff, wcs, 3.6 V, 125 C | 0.9066 | 112.9 | 73.7, 2.71, 3.60 | 14.3, 2.60 | 1.15, 8.28 / 8.20 |
| sf, typ, 3.3 V, -40 C | 0.9003 | 137.9 | 69.0, 3.42, 3.65 | 11.5, 2.70 | 0.67, 4.78 / 4.77 |
| sf, typ, 3.3 V, 125 C | 0.9007 | 118.6 | 70.0, 3.00, 3.35 | 15.5, 2.36 | 1.15, 8.30 / 8.06 |
| fs, typ, 3.3 V, -40 C | 0.9005 | 138.7 | 69.6, 3.74, 4.12 | 11.8, 2.67 | 0.67, 4.78 / 4.77 |
| fs, typ, 3.3 V, 125 C | 0.9007 | 124.3 | no value | 13.7, 2.63 | no value |

What this shows:

- The core alone, the OTA alone and the start-up time hold at every crossing. The power-up peak misses 1.0 V everywhere, as it does at the signoff corners (`signoff/pending`, `doc/notes/startup-overshoot.md`).
- The buffer's compensation misses its own rows at two crossings: at ff, 2.7 V, 125 C the nulling zero and the second pole both sit near 1.9 times the crossover (rows 2.5 to 3.5 and at least 3.5), and at ss MOS with best-case passives, -40 C the second pole sits at 2.39. Its phase margin stays at 65 degrees or more. The placement also drifts out at fs, -40 C (zero at 3.74) and below 3.5 for the second pole at sf, 125 C and ss, 3.6 V, -40 C. These are listed in `signoff/pending` as `crossing-buffer-placement`.
- Three runs gave no value. In `stb_buffer` at fs, 125 C the second sweep's own operating point landed with vref at 0.824 V, the output of code 0 rather than code 8, and `op_ac.ctl` refused it. In `trim_steps` at fs, 125 C and at ss with best-case passives, -40 C, operating points failed Newton, gmin and source stepping, as at the signoff corners (`doc/notes/npn-transient.md`), and the first then found the npn off at code 1. Listed as `crossing-operating-points`.
- The trim rows hold at 27 C, where the part is trimmed. At -40 and 125 C the same codes move the output by 0.6 and 1.1% a step, because the trimmed PTAT share grows with temperature; those figures are printed here only.
