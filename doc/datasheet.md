# maypole-ref datasheet

maypole-ref is a buffered 0.900 V bandgap reference for 2 pF ADC reference inputs on IHP SG13G2. It runs from 2.7 to 3.6 V over -40 to 125 C and is trimmed once at 27 C through four pins. A current-mode (Banba) core with a 3:24 npn13G2 pair makes a current of VBE/R2 plus ΔVBE/R_eff, a third mirror leg turns it into 0.9 V across R3, and a unity-gain two-stage buffer drives the load. The core loop amplifier and the buffer are both compensated by a nulling resistor in series with Cc, which places the zero in the left half plane near three times the crossover.

## Block diagram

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd` | supply | 2.7 to 3.6 V |
| `vss` | ground | substrate and return |
| `trim0` to `trim3` | input | trim code, `trim0` the least significant bit; CMOS levels referred to vdd, driven rail to rail; weak pulls give code 8 when open |
| `vref` | output | 0.900 V after trim, into up to 2 pF |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 2.7 to 3.6 V |
| Junction temperature | -40 to 125 C |
| Load on `vref` | 2 pF (ADC reference input) |
| Supply ramp for the start-up figures | 0 to vdd in 10 us; the 10 ms ramp is also checked |

## Trimming

The output is trimmed once, at 27 C, and the same trim sets the first-order temperature coefficient. Step the code and keep the one whose output lies nearest 0.900 V. The output rises with every code, by 0.78 to 0.87% a step, and codes 0 and 15 sit 6.2% below and above code 8. The benches find the code by a binary search over fresh operating points (`benches/trim_search.ctl`). Untrimmed, 30 mismatch samples at tt span 0.873 to 0.932 V; 300 samples have a sigma of 12.3 mV (plus or minus 4.1% at 3 sigma), inside the trim range.

## Characteristics

Figures come from a full `signoff run signoff/bgr.toml` of this design (commit 24d8b9c), with the row `model` from `signoff sim signoff/bgr.toml model` after the model bench's last change (commit a5c1f45). In these runs the core and its loop amplifier are simulated from their extracted layouts (Magic, capacitance only) and the trim tree, buffer and start-up from their schematics. Corners: tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, worst-case resistors, capacitors and npn) and ff_hot (ff, 3.6 V, 125 C, best-case). A row that asks runs at -40, 27 and 125 C at each corner, and the trim rows at 2.7, 3.3 and 3.6 V, so a cell gives the range over those points. The margin is that of the worst value to its limit. The table is typed out by `sim/datasheet_table.py` from the two runs' `values.csv`.

| Row | Limit | tt | ss_cold | ff_hot | Margin | Netlist |
|---|---|---|---|---|---|---|
| `vout_typ` | 0.8865 to 0.9135 V | 0.901 |  |  | 0.01255 V | whole reference |
| `vout_corners` | 0.8325 to 0.9675 V | 0.8988 to 0.901 | 0.9037 to 0.9057 | 0.8936 to 0.8977 | 0.06112 V | whole reference |
| `tc` | at most 60 ppm/C | 14.25 to 14.5 | 20.53 to 20.89 | 28.13 to 28.37 | 31.63 ppm/C | whole reference |
| `tc_mc` | at most 80 ppm/C, 30 samples | 10.13 to 56.51 |  |  | 23.49 ppm/C | whole reference |
| `vout_low` | at least 0.8865 V | 0.8986 to 0.8989 | 0.8952 to 0.8956 | 0.8936 to 0.894 | 0.007118 V | whole reference |
| `vout_high` | at most 0.9135 V | 0.9007 to 0.901 | 0.8983 to 0.8986 | 0.8978 to 0.8982 | 0.01246 V | whole reference |
| `vout_low_mc` | at least 0.8865 V, 30 samples | 0.8927 to 0.9013 |  |  | 0.006226 V | whole reference |
| `vout_high_mc` | at most 0.9135 V, 30 samples | 0.8965 to 0.9049 |  |  | 0.008642 V | whole reference |
| `vout_untrimmed` | reported, 30 samples (stretch) | 0.8733 to 0.9317 |  |  |  | whole reference |
| `pm_buffer` | at least 60 deg | 68.81 to 70.01 | 72.65 to 73.82 | 64.54 to 65.73 | 4.544 deg | whole reference |
| `pm_core` | at least 55 deg | 61.26 to 66.69 | 59.42 to 67.71 | 60.01 to 65 | 4.423 deg | whole reference |
| `startup` | at most 20 us | 12.86 to 14.32 | 15.97 to 18.01 | 11.28 to 12.65 | 1.992 us | whole reference |
| `startup_mc` | at most 20 us, 8 samples | 11.65 to 14.93 |  |  | 5.074 us | whole reference |
| `psrr` | at least 50 dB | 63.45 to 64.33 | 66.31 to 66.39 | 56.19 to 59.01 | 6.193 dB | whole reference |
| `idd` | at most 200 uA | 127.9 |  |  | 72.14 uA | whole reference |
| `model` | at most 1.5 mV | 0.4422 | 0.4993 | 0.6415 | 0.8585 mV | model against the whole reference |
| `gbw_buffer` | at least 10 MHz (stretch) | 11.85 to 12.1 | 10.44 to 10.64 | 13.64 to 13.97 | 0.4438 MHz | whole reference |
| `kick` | at most 0.1 mV (stretch) | 0 | 0.0011 | 0 | 0.0989 mV | whole reference |
| `trim_step_max` | at most 0.9 % | 0.8721 | 0.8676 | 0.8748 | 0.02515 % | whole reference |
| `trim_monotonic` | at least 0.1 % | 0.7863 | 0.7821 | 0.7889 | 0.6821 % | whole reference |
| `trim_span_low` | at least 6 % | 6.212 | 6.175 | 6.228 | 0.1751 % | whole reference |
| `trim_span_high` | at least 6 % | 6.194 | 6.167 | 6.219 | 0.1673 % | whole reference |
| `startup_peak` | at most 1 V | 2.733 to 2.825 | 2.184 to 2.312 | 2.638 to 3.008 | -2.008 V (missed) | whole reference |
| `startup_peak_mc` | at most 1 V, 8 samples | 2.697 to 2.785 |  |  | -1.785 V (missed) | whole reference |
| `startup_slow` | 0.8325 to 0.9675 V | 0.8988 to 0.901 | 0.9037 to 0.9057 | 0.8936 to 0.8977 | 0.06112 V | whole reference |
| `startup_dead` | 0.8325 to 0.9675 V | 0.8988 to 0.901 | 0.9037 to 0.9057 | 0.8936 to 0.8977 | 0.06112 V | whole reference |
| `startup_dead_mc` | 0.8325 to 0.9675 V, 8 samples | 0.8916 to 0.9186 |  |  | 0.04889 V | whole reference |
| `fz_buffer` | 2.5 to 3.5 | 2.815 to 2.918 | 2.655 to 2.738 | 2.998 to 3.118 | 0.1553 | whole reference |
| `fnd_buffer` | at least 3.5 | 3.839 to 3.896 | 3.983 to 4.022 | 3.655 to 3.716 | 0.1555 | whole reference |
| `fz_core` | 2.5 to 3.5 | 2.632 to 5.302 | 2.612 to 5.206 | 2.675 to 5.449 | -1.949 (missed) | whole reference |
| `fnd_core` | at least 4.5 | 8.681 to 11.32 | 9.689 to 12.66 | 7.682 to 10.14 | 3.182 | whole reference |

The buffer is simulated from its schematic in every row, so `pm_buffer`, `fz_buffer`, `fnd_buffer` and `gbw_buffer` are schematic figures of the buffer in the whole reference. `fz_core`, `startup_peak` and `startup_peak_mc` are missed (see Open). `vout_untrimmed` gives the untrimmed spread.

## Mismatch over 300 samples

`make mc-300` trims 300 fixed-seed mismatch samples at tt, 3.3 V and sweeps each from -40 to 125 C (`doc/notes/mc-300.md`):

| Figure | Mean | Sigma | Worst sample |
|---|---|---|---|
| Box TC after trim | 21.8 ppm/C | 9.6 ppm/C | 58.9 ppm/C |
| Lowest trimmed output | 0.8970 V | 2.7 mV | 0.8904 V |
| Highest trimmed output | 0.9003 V | 2.1 mV | 0.9052 V |
| Untrimmed output at 27 C | 0.9013 V | 12.3 mV | 0.8601 to 0.9447 V |

## Supply current and area

The reference draws 127.9 uA at tt, 27 C (row `idd`, settled after the start-up transient). The drawn cells measure:

| Cell | Size |
|---|---|
| `bgr_core` | 283.4 x 181.4 um |
| `bgr_ota` | 228.9 x 104.8 um |

The trim tree, buffer and start-up are not drawn yet, so the area of the whole reference is not known.

![bgr_core](bgr_core.png)

![bgr_ota](bgr_ota.png)

## Model

`model/bgr_ref.sv` models the reference for chip-level simulation in Icarus and Verilator, with the ports `vdd`, `trim[3:0]`, `temp_c` and `vref` (`doc/notes/model.md`). Its parameters come from block runs at each corner, and it agrees with the transistors within 0.44 mV at tt, 0.50 mV at ss_cold and 0.64 mV at ff_hot over -40 to 125 C and the codes that expose the pin order (row `model`).

## Plots

The plots are made by `make plots` (`sim/plots.py`) from the run folders of `signoff sim` runs of the same design: `trim_tc` and `trim_steps` at the three corners with 30 samples, `startup`, `stb_buffer` and `stb_core` at tt, and `psrr` at every corner and temperature.

![Trimmed output against temperature at the three corners](plots/vref_temp_corners.png)

![Trimmed output against temperature over 30 mismatch samples at tt](plots/vref_temp_mismatch.png)

![Output at each trim code, 27 C](plots/trim_transfer.png)

![Power-up at -40 and 125 C](plots/startup.png)

![Buffer loop gain](plots/loop_buffer.png)

![Core loop gain at codes 0, 8 and 15](plots/loop_core.png)

![PSRR against frequency](plots/psrr.png)

## Open

- `startup_peak`: `vref` rises to 2.2 to 3.0 V for about 1 us during the 10 us supply ramp before it settles, against the project's own limit of 1.0 V. An ADC reference input that can't take this needs the reference held off or clamped until it has settled (`doc/notes/startup-overshoot.md`).
- `fz_core`: the core loop's nulling zero sits at 2.6 to 5.4 times its crossover against 2.5 to 3.5; the loop keeps 59 degrees of margin or more (`doc/notes/core-loop-bias.md`).
- A start-up at ss_cold, -40 C ended in the npn-off state (vref 0.54 V) in one of 30 mismatch samples of a run outside the rows; the locked `startup_mc` runs 8 samples at tt, where every sample starts. It is not analysed yet.
- LU.b is judged by the project's own script, because the kit's deck tests a weaker rule.
- The trim tree, buffer and start-up have no layout.
