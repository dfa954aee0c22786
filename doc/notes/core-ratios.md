# Core ratios from the npn sweep

The first run of the project is `make npn-sweep` (`sim/npn_sweep.sp`): Q1 (3 units) and Q2 (24 units) of npn13G2 with the core's rppd units, R2a, R2b, the PTAT-gain network and R3, around an ideal mirror and loop amplifier, at tt from -40 to 125 C in 5 C steps.

With the sizes now in `spice/gen_units.py` it prints:

| Code | Output at -40 / 25 / 125 C | Box TC | Branch current at 25 C |
|---|---|---|---|
| 0 | 0.8569 / 0.8458 / 0.8253 V | 226 ppm/C | 11.27 uA |
| 8 | 0.8998 / 0.9013 / 0.9006 V | 10.8 ppm/C | 12.01 uA |
| 15 | 0.9427 / 0.9568 / 0.9759 V | 210 ppm/C | 12.75 uA |

At code 8, VBE of Q1 moves -1.30 mV/K and ΔVBE +0.198 mV/K, so zero first-order TC needs R2/R_eff of about 6.6, not the 6.3 of the plan's hand numbers. The chosen units are:

| Resistor | Units of 1 x 9.4 um | About |
|---|---|---|
| R2a, R2b | 35 | 86.9 kOhm |
| R3 | 30.2 (30 in series, 5 in parallel) | 75.0 kOhm |
| R1 | 7.25 (7 in series, 4 in parallel) | 18.0 kOhm |
| Rd | 200, with 16 taps between 139.3 and 182.2 units from Q2 | 496 kOhm |
| vx sense | 70 (two R2) | 174 kOhm |

R_eff at code 8 is the tap fraction (0.79) times R1 parallel Rd. The sense leg runs at half the branch current into twice R2.

## First tap placement

The first taps were placed for a PTAT share of 34% at the centre code and gave steps of 1.07 to 1.4% and a span of -9.6% to +8.2%. The output is more sensitive to the tap than that estimate, because the current in Q1 also grows with (1 - α) R_eff / R2. The taps were then placed from a quadratic fit of the 16 simulated outputs against 1/α, at fractional unit positions made of series units and parallel groups, so that every resistor keeps the same head share. The second run gave 0.78 to 0.87% steps and -6.2% / +6.2% at codes 0 and 15.

## Ideal-loop bench traps

- ngspice evaluated `({code}==7)` as false in a B-source, so codes 7 and 15 selected no tap. The selection is written as `abs({code}-7) < 0.5`.
- An unbounded ideal mirror current drove the HBT thermal node to NaN during the operating point. The bench clamps the current to 0 to 40 uA.
