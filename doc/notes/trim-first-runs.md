# Trim selector: first runs

## Pin pulls gated at a rail

The first plan for the weak pulls was a long device with its gate at the opposite rail (an NMOS with its gate at vdd for each pull-down, a PMOS with its gate at vss for the trim3 pull-up). We measured one 0.3/10 device in a DC operating point with its drain held at the far rail:

| Device, gate at rail | ff, 3.6 V, -40 C | ff, 3.6 V, 125 C | tt, 3.3 V, 27 C |
|---|---|---|---|
| sg13_hv_nmos 0.3/10 | 18.2 uA | 9.9 uA | 10.3 uA |
| sg13_hv_pmos 0.3/10 | 4.9 uA | 2.9 uA | 3.0 uA |

The current falls only as 1/N in a series stack, so staying well under 1 uA would take some 40 NMOS or 10 PMOS devices for each pin.

We now bias every pull from one leg in bgr_trim: a PMOS diode, four 0.3/10 PMOS in series with their gates at vss, and an NMOS diode. Each pull is a single 0.3/10 device that mirrors the leg 1:1. The leg costs one more pull's current from the supply.

| Corner | Override current of each pull (trim_map) |
|---|---|
| tt, 3.3 V, 27 C | 0.13 uA |
| ss, 2.7 V, -40 C | 0.04 uA |
| ff, 3.6 V, 125 C | 0.17 uA |
| ff, 3.6 V, -40 C (DC run of the leg alone) | 0.25 uA |

## Transient stop in trim_map

The first tt run of tests/cases/trim_map.sp stopped at 16.04 us with "Timestep too small" on tap0, where all four bits change at once (code 7 to code 8). Every check after that time printed `fail`, as intended. A maximum step of 10 ns on the transient cured it, and all checks now pass at tt, ss_cold and ff_hot.
