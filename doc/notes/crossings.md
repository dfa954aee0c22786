# Crossings of the specification's ranges

`make crossings` runs each block's shortest bench once at the points where the specification's ranges cross, outside signoff and outside CI: slow MOS, cold, at the high supply; fast MOS, hot, at the low supply; slow MOS with best-case passives (resistors, capacitors and npn) and fast MOS with worst-case ones; and the kit's skewed sf and fs MOS corners at both ends of temperature. It uses the schematic netlists (`sim/run.sh`), so the OTA and the core are not the extracted ones here. The figures below are from one run of the target; `build/crossings.txt` holds them all.

| Point | core_block vbg (V) | ota_block gain (dB) | stb_buffer PM (deg), fz, fnd | startup t_settle (us), peak (V) | trim_steps max step, spans (%) |
| --- | --- | --- | --- | --- | --- |
| ss, wcs, 3.6 V, -40 C | 0.9039 | 135.6 | 71.4, 2.93, 4.33 | 13.4, 2.96 | 0.67, 4.76 / 4.75 |
| ff, bcs, 2.7 V, 125 C | 0.8970 | 114.4 | 65.1, 3.05, 3.65 | 15.5, 2.06 | 1.11, 8.20 / 7.65 |
| ss, bcs, 2.7 V, -40 C | 0.8981 | 140.8 | 64.3, 3.20, 3.63 | 14.5, 2.19 | 0.70, 4.79 / 4.78 |
| ff, wcs, 3.6 V, 125 C | 0.9066 | 112.9 | 72.4, 2.77, 4.30 | 15.9, 2.50 | 1.15, 8.28 / 8.20 |
| sf, typ, 3.3 V, -40 C | 0.9003 | 137.9 | 67.8, 3.04, 4.00 | 12.6, 2.73 | 0.67, 4.78 / 4.77 |
| sf, typ, 3.3 V, 125 C | 0.9007 | 118.6 | 68.8, 2.93, 3.95 | 17.8, 2.30 | 1.15, 8.30 / 8.06 |
| fs, typ, 3.3 V, -40 C | 0.9005 | 138.7 | 68.4, 3.03, 4.08 | 13.1, 2.76 | 0.67, 4.78 / 4.77 |
| fs, typ, 3.3 V, 125 C | 0.9007 | 124.3 | 69.4, 2.93, 4.04 | 16.5, 2.56 | 1.17, 8.36 / 8.30 |

What this shows:

- The core alone, the OTA alone, the buffer's margin and placement, and the start-up time hold at every crossing. The power-up peak misses 1.0 V everywhere, as it does at the signoff corners (`signoff/pending`, `doc/notes/startup-overshoot.md`).
- The buffer's placement comes from the output stage's fit of `doc/notes/compensation-fit.md` and Rz of 4.9 kOhm. The first run of this target, with the earlier whole-amplifier fit and 5.2 kOhm, read the zero and the second pole near 1.9 times the crossover at ff, 2.7 V, 125 C and the second pole at 2.39 at ss with best-case passives, -40 C; those figures came from the fit that could not see the nulling zero.
- Every run gives a value. In the first run of this target three did not: `stb_buffer` at fs, 125 C, whose second sweep landed on another point, and `trim_steps` at fs, 125 C and at ss with best-case passives, -40 C, whose operating points after the first one solved with every source at zero behind ngspice's ramped fallback transient. Each loop-gain sweep now starts from a reset circuit, and every bench falls back to a transient without the ramp (`doc/notes/bench-operating-point.md`).
- The trim rows hold at 27 C, where the part is trimmed. At -40 and 125 C the same codes move the output by 0.6 and 1.1% a step, because the trimmed PTAT share grows with temperature; those figures are printed here only.
