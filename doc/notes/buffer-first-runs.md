# Output buffer: first runs

`bgr_buffer` is a unity-gain follower built as a two-stage Miller OTA: a PMOS input pair into an NMOS mirror, an NMOS common-source driver with a PMOS current-source load, and Rz (rppd) in series with Cc (cap_cmim) from the first-stage node to the output. Every current is a multiple of the PTAT sink that the core puts on `ib`, so the driver's gm follows the core current, which goes as 1/R. That keeps gm2 Rz near 4.3 at every corner and temperature, well inside the ±15% that the zero placement needs.

| Device | Size (W/L, um) | Current at tt, 27 C | Hand number |
|---|---|---|---|
| Xbias (diode on ib) | 8/3, 2 fingers | 2.7 uA | VSG 0.91 V |
| Xtail | 40/3, 10 fingers | 13.5 uA | |
| Xsource (driver load) | 136/3, 34 fingers | 46 uA | |
| Xin, Xfb | 200/2, 20 fingers | 6.75 uA each | gm1 124 uS, 0.32 mV σ |
| Xmirror_diode, Xmirror | 6/4 | 6.75 uA each | gm3 41 uS, 0.67 mV σ at the input |
| Xdriver | 72/0.5, 8 fingers | 46 uA | gm2 0.84 mS, gate 65 fF |
| Xrz1 to Xrz3 | rppd 1/6.7, in series | | 5.2 kOhm |
| Xcc | cap_cmim 28 x 28 | | 1.18 pF |

The buffer draws 62 uA at tt, 27 C (48 uA at -40 C, 83 uA at 125 C). The plan budgeted 32 uA. The reasons are in the first two failed attempts below.

## Block runs

The block bench drives `in` from an ideal 0.9 V behind 75 kOhm, sinks an ideal PTAT current from `ib` (2.7 uA at 27 C, scaled by 0.91 at ss and 1.11 at ff, as the core current follows rppd), and loads the output with 2.24 pF. It uses the same loop-gain probe and the same fz formula as `stb_buffer`.

| Corner, temperature | PM | UGF | fz / UGF | gm2 Rz | Output offset | PSRR at 1 kHz |
|---|---|---|---|---|---|---|
| tt, 3.3 V, -40 C | 68.2 deg | 10.9 MHz | 3.16 | 4.21 | -0.31 mV | 73.2 dB |
| tt, 3.3 V, 27 C | 69.4 deg | 11.2 MHz | 3.04 | 4.35 | -0.41 mV | 73.1 dB |
| tt, 3.3 V, 125 C | 69.2 deg | 11.1 MHz | 3.00 | 4.34 | -0.64 mV | 73.0 dB |
| ss, 2.7 V, -40 C | 71.8 deg | 9.8 MHz | 2.91 | 4.25 | -0.26 mV | 72.7 dB |
| ss, 2.7 V, 27 C | 73.0 deg | 9.9 MHz | 2.81 | 4.40 | -0.35 mV | 72.6 dB |
| ss, 2.7 V, 125 C | 72.8 deg | 9.8 MHz | 2.79 | 4.39 | -0.55 mV | 72.5 dB |
| ff, 3.6 V, -40 C | 64.6 deg | 12.5 MHz | 3.43 | 4.15 | -0.37 mV | 73.4 dB |
| ff, 3.6 V, 27 C | 65.8 deg | 12.8 MHz | 3.29 | 4.29 | -0.48 mV | 73.3 dB |
| ff, 3.6 V, 125 C | 65.5 deg | 12.7 MHz | 3.25 | 4.27 | -0.79 mV | 73.2 dB |

The offset in this table is the systematic part. Thirty mismatch samples at tt, 27 C (mos_tt_mismatch, seeds 1 to 30, operating point only, ideal 0.9 V on `in`) gave a mean of -0.64 mV and a σ of 0.77 mV, against the 1 mV budget.

## Whole reference

These come from `signoff sim signoff/bgr.toml stb_buffer --corner C --samples 0`, with the blocks as they stood at the time of each run. The whole-circuit operating point does not converge at every point yet (see below), so some figures come from an earlier form of the bench that solved it in another way. The buffer and its loop were the same in every run.

| Corner, temperature | pm_deg | ugf_mhz | fz_ratio | fnd_ratio | gm2 Rz | Operating point from |
|---|---|---|---|---|---|---|
| tt, -40 C | 69.3 | 11.5 | 2.97 | 4.46 | 4.35 | bench as committed |
| tt, 27 C | 70.6 | 11.8 | 2.85 | 4.48 | 4.50 | bench as committed |
| tt, 125 C | 70.3 | 11.6 | 2.84 | 4.42 | 4.47 | bench as committed |
| ss_cold, -40 C | 73.3 | 10.2 | 2.75 | 4.60 | 4.40 | a second `op` pass |
| ss_cold, 27 C | 74.5 | 10.4 | 2.66 | 4.65 | 4.55 | a second `op` pass |
| ss_cold, 125 C | 74.3 | 10.2 | 2.66 | 4.60 | 4.53 | bench as committed |
| ff_hot, -40 C | 65.1 | 13.2 | 3.22 | 4.25 | 4.28 | a second `op` pass, gmin of 100 pS |
| ff_hot, 27 C | 66.3 | 13.5 | 3.08 | 4.26 | 4.43 | bench as committed |
| ff_hot, 125 C | 65.9 | 13.3 | 3.07 | 4.19 | 4.38 | a second `op` pass, gmin of 100 pS |

`kick` at tt gave `err_1us_mv` = 0.0007. At ss_cold and ff_hot its operating point did not converge, so it has no figure there yet. A hand run of `kick.sp` at tt, -40 C showed a peak of +9.4 mV, an undershoot to -5 mV about 20 ns after the kick, and less than 0.1 mV of error after about 70 ns.

The operating point of the whole circuit is fragile. With the bench as committed (plain `op` from nodesets on the core and amplifier nodes), Newton, gmin stepping and source stepping all fail at ss_cold -40 C, ff_hot -40 C and ff_hot 125 C, with "trouble with xcore.xq1a". The transient fallback then either stops, or ends away from the working state (vref 0.636 V at ss_cold, 27 C in one run), which the bench refuses. Every remedy we tried (a second `op`, gmin of 100 pS, `optran` with a supply ramp) cured some points and broke others, so none was kept. The fix belongs in the core.

## Attempts that failed

### Plan sizes

The first cut used the plan's numbers: 2.5 uA in each input device, Cc of 1 pF, 22 uA in the driver, and a mirror of 4/16 stacks for a low input-referred offset. At tt, 27 C it gave a UGF of 6.0 MHz and 52 deg. There were two causes:
- The plan assumes a gm/Id of 25 in both stages. The sg13_hv_pmos reaches 25 only in deep weak inversion, and the NMOS driver at 22 uA on a practical width runs near 15.
- The long mirror put 0.37 pF on 13 uS, a mirror pole near 5 MHz.

We doubled the first-stage current (Cc 1.18 pF), shortened the driver to L = 0.5 um (its gate is most of C1), and raised it to 46 uA.

### Mirror at 0.5 V overdrive

A 3/6 mirror at 0.5 V overdrive was sized by hand for a pole above 40 MHz and 0.5 mV of offset, but in the block bench the systematic offset went from -0.6 mV at 27 C to -1.5 mV at 125 C (tt), and to -5 mV with a 3/12 stack. The first-stage node sits at the driver's VGS, 0.55 to 0.62 V when hot, so the mirror output device left saturation. That drift does not trim out. The 6/4 mirror runs near 0.3 V of overdrive and holds the systematic offset within -0.3 to -0.8 mV from -40 to 125 C.

### Rz from the plan's formula

Rz = 1/gm2 + 1/(3 gm1) gives 3.9 kOhm. In the block bench, two 2.5 kOhm units (4.8 kOhm) gave 58 deg at ff, -40 C, with a 38 uA driver at the time. The 75 kOhm source on `in` carries the input device's gate, so above about 3 MHz the input follows the tail and the loop gain falls. With an ideal source the UGF would be 17 MHz, near gm1/(2 pi Cc). With the real source it is 11 MHz, so the zero has to sit at 3x that measured UGF, not at 3x GBW. The mirror pole near 35 MHz also costs phase.

### Rz of 5.8 kOhm

In the block bench, three units of 1/7.5 gave 67 to 76 deg, but fz / UGF fell to 2.37 at ss, 125 C, below the 2.5 of the `fz_buffer` row. Three units of 1/6.7 (5.2 kOhm) hold fz / UGF within 2.66 to 3.22 on the whole reference. The phase margin at ff, -40 C fell from 66.7 to 64.6 deg in the block bench (65.1 deg on the whole reference). The 70 deg target is met at ss_cold and missed by less than 1 deg at tt, and ff_hot sits at 65 to 66 deg, above the 60 deg limit.

## Loop-gain measurement

`benches/loopgain.ctl` holds the probe and the formula for both stability benches. Tests:
- `tests/cases/loopgain_known.sp` runs it on a VCVS and two-RC loop cut inside the first RC, so both sides load the cut. By hand the loop crosses at 7.8615 MHz with 51.90 deg. The measurement gives 7.8644 MHz and 51.89 deg, and the deck checks UGF within 1%, PM within 0.5 deg and the low-frequency gain within 1%.
- `tests/cases/loopgain_broken.sp` leaves the sense side unconnected and must exit with code 1 and print no figure. It does.

In a scratch copy of the control part we flipped the sign of Ti, the sign of Tv and the sign of the phase, and moved the crossing level to 0.5. Each edit made the known loop print a failed check or refuse to print, and a probe with its two sides swapped is refused for its negative low-frequency gain.
