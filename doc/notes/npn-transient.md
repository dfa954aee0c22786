# npn13G2 at the ends of temperature

Runs at -40 C stopped with "Timestep too small" and ngspice named an npn13G2 instance, Q1a or QB4. In the first full signoff runs it ended two 10 ms ramps, one 10 us ramp of a mismatch sample, and the fallback transients of the operating points that Newton could not find at -40 C.

## What happens at the failing instant

We saved every net of `startup_slow` at tt, -40 C, which stopped at 4.45 ms with vdd at 1.47 V. The core is just starting there: `va` rises through 0.69 V and the bias npn QB1 to QB4, whose bases sit on `va`, begin to conduct. Their cascodes MNB1 and MNB2 are still off, because `vcn` needs two NMOS VGS above ground and the bias leg has not started at that supply and temperature. The collectors `qo` and `qb` then sit in saturation, held only by junction and sub-threshold currents, which is a stiff node for Newton.

Hand runs of the same deck:

| Change to the run | Result |
| --- | --- |
| none | stops at 4.45064 ms, trouble with Q1a |
| 10 aF on `qo` and `qb` only | runs through, 0.89997 V |
| 10 aF on ten other core nets (`p1` to `p4`, `vb`, `vc`, `vcn`, `vcp`, `vbn`, `xs`) | stops at the same instant |
| 10 aF on every resistor thermal node (480) | stops at the same instant |
| 10 aF on every npn thermal and substrate node (62) | stops at the same instant |
| `cshunt=1e-17` (10 aF on every node) | runs through, 0.89997 V |
| kit's self-heating on every npn (no `selft=0`) | stops at the same instant, "the temperature limiting function received NaN", trouble with QB4 |
| self-heating on, and 10 aF on `qo` and `qb` | runs through, 0.89989 V |

So the review's pair of options works because one of them gives the saturated bias collectors a capacitance. The event is not that node alone, though: 10 aF on the nets of the start-up, the trim tree and the buffer also let the tt run through, so it depends on the time steps that Newton takes past it. `cshunt=1e-17` is in `[spice]` and in `sim/run.sh` and `sim/gen_nodeset.py`. It is far below every real capacitance of the design, and the extracted netlists add the wiring of `qo` and `qb` as well.

It is not the whole story. With `cshunt`, `startup_slow` at ss_cold, -40 C still stops at 5.795 ms (trouble with Q1a), and the full signoff run on the extracted core and OTA lost three `startup_slow` runs at -40 C (tt at 4.45 ms, trouble with an npn13G2 of the extracted core) and the operating points of four `stb_core` runs. The cascode bias that lags the mirror at -40 C is the design's part of it. These runs are on `signoff/pending`.

## Self-heating

Every npn keeps `selft=0`, in the schematic and in the extracted netlist, so both views use the same model.

- A full signoff run with the kit's default on every npn of the schematic lost 17 runs: operating points at -40 and 125 C in `stb_buffer`, `stb_core`, `psrr` and `kick` failed Newton, gmin and source stepping with "the temperature limiting function received NaN", and so did their fallback transients. With nodesets on the npn thermal nodes, a second full run still lost 11, and `stb_buffer` at tt, 125 C converged through source stepping only.
- Extraction keeps no instance parameters. `make layout` therefore writes the netlist that the whole-circuit rows simulate, `build/extracted_own/bgr_core.spice`, from Magic's extraction with `selft=0` put back on each npn13G2, and `signoff/bgr.toml` names it as the core's `extracted` netlist.
- At 1.4 uA a unit the rise is about 0.01 K. The tt, -40 C slow ramp moved by 0.08 mV with self-heating on.

## Dummies in the extracted core

The drawn core has 24 dummy npn, 94 dummy rppd units and 6 dummy PMOS, each with all its terminals on one net, so that LVS drops them. A hand operating point of `trim_tc`'s deck on the extracted core failed every method with all of them in, and converged with the 24 shorted npn left out, whatever the self-heating setting. They carry no current and touch no other net, so `build/extracted_own/bgr_core.spice` leaves out every device whose terminals share one net. With that, `trim_tc` at tt on the extracted core and OTA takes 13 s and gives 14.6 to 15.0 ppm/C.
