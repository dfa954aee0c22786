# Real-number model against the transistors

`model/bgr_ref.sv` solves this core's own loop at each temperature and code, and `benches/model.py` (signoff's command bench `model`) holds it to the whole reference at every corner. The bench runs three ngspice decks, writes the model's parameters into its run folder, runs the model under Icarus and under Verilator, and prints the largest difference.

## Equations

The mirror gives the same current I to three legs. Q1 (3 units) and R2a sit at `va`; R2b sits at `vb`, and from `vb` the gain network (R1 in parallel with the tapped Rd) runs down to Q2 (24 units) at `vc`. The OTA holds the selected tap at `va` plus its offset. Four bias npn for the amplifiers hang on `va` beside Q1 and take their base current from the mirror's leg. With RG = R1 || Rd and f the tap's share of Rd from Q2's end:

- I_Q1 = I_Q2 (1 + RG (1 - f) / R2) + vos_ota / R2 - I_B
- ΔVBE = NF(T) VT ln(8 I_Q1 / I_Q2), and I_Q2 = (ΔVBE + vos_ota) / (RG f), by 20 fixed-point steps
- I = I_Q1 + VBE(I_Q1 / 3, T) / R2 + I_B, and vref = k_mirror I R3 + vos_buf + (vdd - vdd_corner) dvref/dvdd

VBE(I, T) = VG - (VG - V0) T/T0 - ETA VT ln(T/T0) + NF(T) VT ln(I / I0), with VG and ETA solved from the unit's VBE at -40, 27 and 125 C. Resistances are whole rppd units: the unit counts and the 16 tap positions are the ones `spice/gen_units.py` builds (R1 is 7.25 units, the taps sit up to 0.11 units from their targets), and `tests/cases/model_cases.py` holds the model's table to that script. The code is the binary value of the pins, so a slip in the transistors' bit order shows as a model error.

Start-up and settling are explicit 1 ns steps. Below `vdd_on_v` the output is 0. Once the supply passes it, the output is held for the start-up delay less the buffer's own settling time and then follows a second-order loop with the buffer's crossover and margin.

## Parameters

| Parameter | Block run (`benches/model_blocks.sp` unless named) |
|---|---|
| `vbe_*_v`, `vbe_low_*_v` | one npn13G2 unit at 1.43 uA (Q1's unit current) and at a eighth of it, at -40, 27 and 125 C |
| `r_*_ohm` | one rppd unit (1 x 9.4 um) at the same temperatures |
| `vos_ota_*_v` | the core OTA alone, inputs at a unit's VBE, output held one volt below vdd |
| `vos_buf_*_v`, `ugf_hz`, `pm_deg` | the buffer alone, 0.9 V through R3's 75 kOhm, loop broken at `fb` for AC |
| `ib_bias_*_a` | base current of the four bias npn, collectors held at 0.9 V |
| `mirror_ratio` | the core alone with its gate line swept, I3/I2 from nets where tap8 balances `va` |
| `line_v_per_v`, `vdd_on_v` | `benches/model_ref.sp`: the whole reference at the trimmed code, supply swept down from the corner's |
| `t_start_s` | `benches/model_startup.sp`: 10 us ramp, settling time less the time the ramp takes to reach `vdd_on_v` |

## What went wrong on the way

- The first comparison at tt was 5.1 mV off, 3 mV at 27 C and a slope of 54 uV/K. NF had come from one unit at 1.43 and 14.3 uA at 27 C, but Q2's units run at 0.17 uA, a decade below Q1's. Over that decade NF is 1.013, 1.024 and 1.041 at -40, 27 and 125 C (hand run of one unit), so the model now takes a second VBE at an eighth of the current at each temperature. With that, tt came to 0.63 mV and ss_cold to 1.45 mV.
- The four bias npn take 8 nA of base current from `va` at 27 C, which lowers Q1's current by 0.2% and ΔVBE by 50 uV. The first block run of that current put the bias npn's collectors on the amplifiers' bias diodes at 2.3 V, where npn13G2 avalanches and its base current turns round (-139 nA). The block run now holds the collectors at 0.9 V, as the core's cascodes do, and hands the current on through a controlled source.
- The OTA's and the buffer's offsets move with temperature (-0.04 to -0.17 mV and -0.32 to -0.66 mV at tt), so each is taken at three temperatures.
- A mirror ratio of 0.99957 came from R1 typed as 7.24 units. The network builds it as 7 units in series with 4 in parallel, 7.25, and with the built counts the ratio is 1.00002.

## Result

`signoff sim signoff/bgr.toml model` (extracted core and OTA, schematic trim, buffer and start-up):

| Corner | Largest difference | Where |
|---|---|---|
| tt | 0.44 mV | 97 C, code 8 |
| ss_cold | 0.50 mV | 104 C, code 7 |
| ff_hot | 0.64 mV | 90 C, code 8 |

The model sits 0.1 to 0.6 mV below the transistors at most points. Two operating points of the transistors at the same code and temperature, solved from different starting points, differ by up to 0.2 mV at `reltol=1e-4`, which sets the floor of this comparison.

The first version of `benches/model_ref.sp` swept the supply before the drift. The temperature sweep that followed the supply sweep then did not start at the checked operating point at tt and ff_hot, and the drift came from fresh operating points (`doc/notes/mc-300.md`), which took four times as long and read 0.62 and 0.80 mV. The drift now runs straight after the trim search, as in `trim_tc`, and the supply sweep comes last. The codes run in a deck of their own beside it (`benches/model_codes.sp`), and a corner takes about two minutes. Icarus and Verilator give the same output to 1 uV at every point.
