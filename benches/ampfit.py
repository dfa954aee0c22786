#!/usr/bin/env python3
"""Nulling zero and second pole of an amplifier, fitted from its open-loop ac response.

Reads every amp_* that a stability deck wrote with wrdata (frequency, the amplifier's
response and the loop's crossover as a constant column) from the run folder, and prints
fz_ratio and fnd_ratio for each, both over the loop's crossover.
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


def read(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 5 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected columns frequency, re, im, frequency, loop crossover")
    freq, response, loop_ugf = data[:, 0], data[:, 1] + 1j * data[:, 2], data[0, 4]
    if not np.all(np.isfinite(data)) or loop_ugf <= 0:
        raise ValueError(f"{path}: values not finite or no crossover")
    return freq, response, loop_ugf


def main(folder):
    paths = sorted(glob.glob(os.path.join(folder, "amp_*")))
    if not paths:
        print(f"ampfit: no amp_* in {folder}")
        return 1
    figures, misses = [], []
    for path in paths:
        try:
            response = read(path)
        except (ValueError, OSError) as error:
            print(f"ampfit: {os.path.basename(path)}: {error}")
            return 1
        try:
            figures.append((os.path.basename(path), *placement(*response)))
        except (ValueError, np.linalg.LinAlgError) as error:
            misses.append(f"ampfit: {os.path.basename(path)}: {error}")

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
