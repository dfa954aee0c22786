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

It is not the whole story. With `cshunt`, `startup_slow` at ss_cold, -40 C still stops at 5.795 ms (trouble with Q1a), and the full signoff run on the extracted core and OTA lost three `startup_slow` runs at -40 C (tt at 4.45 ms, trouble with an npn13G2 of the extracted core) and the operating points of four `stb_core` runs. The cascode bias that lags the mirror at -40 C is the design's part of it. The four `stb_core` operating points turned out to be another trap, the source ramp that ngspice's fallback transient left behind (`doc/notes/bench-operating-point.md`), and they give values now; two `startup_slow` runs at -40 C are still on `signoff/pending`.

## Where the ramp stops

Hand runs of the signoff deck of `startup_slow` at ss_cold, -40 C (schematic, stops at 5.795 ms with vdd at 1.56 V, trouble with Q1a): the waveforms are smooth up to the stop. The start-up holds `vgp` at 0.2 mV, the mirror runs in triode with 27 mV across it, `va` climbs at 1.1 mV/us through 0.696 V as Q1 begins to conduct, and `vx - va` sits at -60 mV. The bias npn QB1 to QB4, whose bases sit on `va`, start to conduct at the same moment, while their collector load (the cascodes MNB1 and MNB2 and the amplifiers' bias diodes) has no headroom at that supply: `qo` is only 20 mV above `va`.

| Change to the run (same deck) | Result |
| --- | --- |
| none, or `itl4=100`, or `method=trap` | stops at the same instant, trouble with Q1a |
| time step 0.2 us | still running after 10 minutes, stopped |
| `gmin=1e-15` | runs through (schematic) |
| `abstol=1e-14 vntol=1e-7` | runs through (schematic) |
| QB1 to QB4 with their bases on vss | runs through |
| QB1 to QB4 diode-connected | runs through |

So the stop comes from the bias npn turning on into a collector that can't be fed, not from Q1 or from the time step. Three changes to the design and the options, on the extracted core and OTA (signoff sim of `startup_slow`, -40 C):

| Attempt | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| MNB1 and MNB2 gates on vdd, so the cascodes conduct as soon as the supply allows (layout changed to match) | stops at 4.453 ms | stops at 5.798 ms | runs through |
| MNB1 and MNB2 removed, QB collectors on the bias diodes (schematic only) | not run | stops at 5.795 ms (schematic) | not run |
| `gmin=1e-15` | stops at 4.454 ms | stops at 5.800 ms | stops at 3.806 ms |
| `abstol=1e-14 vntol=1e-7` | runs through | stops at 5.798 ms | stops at 3.807 ms |

None was kept. The stop moves between the npn that share `va` and `vc` from run to run, and an option that passes one corner fails another. What the design would need is a bias leg that can't starve while the core starts, for example a start-up that holds the core off until the supply covers VBE, a VGS and a VSG at -40 C; that changes the start-up time at every corner, and it is not built.

## Self-heating

Every npn keeps `selft=0`, in the schematic and in the extracted netlist, so both views use the same model.

- A full signoff run with the kit's default on every npn of the schematic lost 17 runs: operating points at -40 and 125 C in `stb_buffer`, `stb_core`, `psrr` and `kick` failed Newton, gmin and source stepping with "the temperature limiting function received NaN", and so did their fallback transients. With nodesets on the npn thermal nodes, a second full run still lost 11, and `stb_buffer` at tt, 125 C converged through source stepping only.
- Extraction keeps no instance parameters. `make layout` therefore writes the netlist that the whole-circuit rows simulate, `build/extracted_own/bgr_core.spice`, from Magic's extraction with `selft=0` put back on each npn13G2, and `signoff/bgr.toml` names it as the core's `extracted` netlist.
- At 1.4 uA a unit the rise is about 0.01 K. The tt, -40 C slow ramp moved by 0.08 mV with self-heating on.

## Dummies in the extracted core

The drawn core has 24 dummy npn, 94 dummy rppd units and 6 dummy PMOS, each with all its terminals on one net, so that LVS drops them. A hand operating point of `trim_tc`'s deck on the extracted core failed every method with all of them in, and converged with the 24 shorted npn left out, whatever the self-heating setting. They carry no current and touch no other net, so `build/extracted_own/bgr_core.spice` leaves out every device whose terminals share one net. With that, `trim_tc` at tt on the extracted core and OTA takes 13 s and gives 14.6 to 15.0 ppm/C.

## After the OTA's cascode bias change

The full signoff run after `vbc` in the core OTA moved to a 1/38 stack (`doc/notes/mc-300.md`) ran `startup_slow` through at all nine points, 0.8936 to 0.9057 V, with ss_cold and ff_hot at -40 C among them. Nothing in the bias npn's leg changed, and the stop had already moved between corners with small changes, so we read this as the netlist of the moment passing rather than a cure. The rows `startup_slow` of every full run will show if it comes back.
