#!/usr/bin/env python3
"""Nulling zero and second pole of an amplifier, fitted from the two sweeps of a loop-gain probe.

A stability deck writes, for each sweep of loopgain.ctl (voltage injection to amp_v_NAME,
current injection to amp_i_NAME), the nets on both sides of the cut, the amplifier's
differential input, the current through the probe's source and the loop's crossover. The
amplifier, with everything on the drive side of the cut, is a two-port there: the two sweeps
give its gain and output impedance, and the load on the sense side closes it. This script fits
that loaded response and prints fz_ratio and fnd_ratio for each NAME, over the loop's crossover.
"""
import glob
import os
import sys

import numpy as np

ZEROS = 2        # the nulling zero and the input pair's feedforward
POLES = 3        # the second pole, the first-stage node and one above
BAND = (0.1, 10)  # fit band around the amplifier's own crossover


def levy(freq, response, unit):
    """Least-squares fit of jw A(jw) = N(s)/D(s), D(0) = 1, s in units of unit; returns roots."""
    x = freq / unit
    s = 1j * x
    g = s * response
    keep = (x >= BAND[0]) & (x <= BAND[1])
    if keep.sum() < 3 * (ZEROS + POLES):
        raise ValueError(f"{keep.sum()} points in the fit band")
    s, g = s[keep], g[keep]
    columns = [s ** k for k in range(ZEROS + 1)] + [-g * s ** k for k in range(1, POLES + 1)]
    rows = np.array(columns).T / np.abs(g)[:, None]
    target = g / np.abs(g)
    solution = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                               np.concatenate([target.real, target.imag]), rcond=None)[0]
    numerator = solution[:ZEROS + 1]
    denominator = np.concatenate([[1.0], solution[ZEROS + 1:]])
    return -np.roots(numerator[::-1]) * unit, -np.roots(denominator[::-1]) * unit


def placement(freq, response, loop_ugf):
    """fz and fnd over the loop's crossover. The zero is the one whose magnitude lies nearest the
    amplifier's crossover, signed by its half plane, so that a right-half-plane zero (a complex
    pair's natural frequency where the fit gives a pair) comes out negative."""
    below = np.nonzero(np.abs(response) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the response never crosses unity")
    crossing = freq[below[0]]
    zeros, poles = levy(freq, response, crossing)
    zero = min(zeros, key=lambda z: abs(abs(z) - crossing))
    if zero.real == 0:
        raise ValueError("the fitted zero sits on the imaginary axis")
    left_poles = [abs(p) for p in poles if p.real > 0]
    if not left_poles:
        raise ValueError("no pole in the left half plane")
    return np.sign(zero.real) * abs(zero) / loop_ugf, min(left_poles) / loop_ugf


def sweep(path):
    """Frequency, drive, sense, differential input, probe current and crossover of one sweep."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 15 or data.shape[0] < 10:
        raise ValueError(f"{os.path.basename(path)}: expected five complex columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{os.path.basename(path)}: values not finite")
    columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(5)]
    return data[:, 0], columns[:4], data[0, 13]


def read(path_v, path_i):
    """The loaded amplifier's response from the voltage and the current injection sweeps.

    With vo = A vd - Z io, io = -i(vloop) - injected current, the two sweeps give A and Z at each
    frequency; the sense side's load ZL = v(sense) / -i(vloop) then gives A ZL / (ZL + Z)."""
    freq, (drive_v, sense_v, vd_v, probe_v), loop_ugf = sweep(path_v)
    freq_i, (drive_i, sense_i, vd_i, probe_i), loop_ugf_i = sweep(path_i)
    if len(freq_i) != len(freq) or not np.allclose(freq_i, freq) or loop_ugf_i != loop_ugf:
        raise ValueError("the two sweeps do not match")
    if loop_ugf <= 0:
        raise ValueError("no crossover")
    out_v, out_i = -probe_v, -probe_i - 1
    det = -vd_v * out_i + vd_i * out_v
    if np.any(det == 0) or np.any(probe_v == 0):
        raise ValueError("the two sweeps do not determine the amplifier")
    gain = (-drive_v * out_i + drive_i * out_v) / det
    impedance = (vd_v * drive_i - vd_i * drive_v) / det
    load = sense_v / -probe_v
    return freq, gain * load / (load + impedance), loop_ugf


def main(folder):
    names = sorted(os.path.basename(p)[len("amp_v_"):] for p in glob.glob(os.path.join(folder, "amp_v_*")))
    if not names:
        print(f"ampfit: no amp_v_* in {folder}")
        return 1
    figures, misses = [], []
    for name in names:
        try:
            response = read(os.path.join(folder, "amp_v_" + name), os.path.join(folder, "amp_i_" + name))
        except (ValueError, OSError) as error:
            print(f"ampfit: {name}: {error}")
            return 1
        try:
            figures.append((name, *placement(*response)))
        except (ValueError, np.linalg.LinAlgError) as error:
            misses.append(f"ampfit: {name}: {error}")

    # One response that the model can't place takes every figure of the run away, so that the
    # rows fail as not measured while the deck's own figures (phase margin, crossover) stand.
    if misses:
        print("\n".join(misses + ["ampfit: no figures printed"]))
        return 0
    for name, fz_ratio, fnd_ratio in figures:
        print(f"ampfit: {name}")
        print(f"fz_ratio = {fz_ratio:.4f}")
        print(f"fnd_ratio = {fnd_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
