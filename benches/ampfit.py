#!/usr/bin/env python3
"""Nulling zero and second pole of a Miller amplifier, from the sweeps of its stability bench.

A stability deck writes, for each sweep of loopgain.ctl (voltage injection to amp_v_NAME,
current injection to amp_i_NAME) and for a third sweep with a current into the output stage's
bias line (amp_b_NAME), the nets on both sides of the cut, the current through the probe's
source, the loop's crossover, the output stage's gate and its bias gate. With nothing but the
output stage on the drive side of the cut, its output current is
i = Y21 v(gate) + Y22 v(drive) + Y23 v(bias), and the three sweeps give Y21, Y22 and Y23 at
each frequency. The bias gate needs a sweep of its own because it follows the loop as well (in
the core through va), and with two sweeps its path can't be told apart from the zero. The
nulling zero is the zero of Y21 = -(gm2 + s Cc (gm2 Rz - 1)) / (1 + s Cc Rz), and the second
pole is gm2 / (2 pi CL) with CL the sense side's capacitance at the crossover. The script prints
fz_ratio and fnd_ratio for each NAME, both over the loop's crossover.
"""
import glob
import os
import sys

import numpy as np

BAND = (0.1, 10)    # fit band around the loop's crossover
FIT_ERROR = 0.02    # largest relative misfit in the band
COLUMNS = 6         # drive, sense, probe current, crossover, stage gate, bias gate


def sweep(path):
    """Frequency and the six complex columns of one sweep."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * COLUMNS or data.shape[0] < 10:
        raise ValueError(f"{os.path.basename(path)}: expected {COLUMNS} complex columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{os.path.basename(path)}: values not finite")
    columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(COLUMNS)]
    return data[:, 0], columns


def read(folder, name):
    """Frequency, Y21, the sense side's admittance and the crossover.

    The drive side's current into the probe is i = -i(vloop), less the 1 A injected into the
    drive side in the current-injection sweep. The three sweeps give three equations
    i = Y21 v(gate) + Y22 v(drive) + Y23 v(bias) at each frequency."""
    sweeps = [sweep(os.path.join(folder, f"amp_{kind}_{name}")) for kind in "vib"]
    freq, loop_ugf = sweeps[0][0], sweeps[0][1][3][0].real
    for other_freq, other in sweeps[1:]:
        if len(other_freq) != len(freq) or not np.allclose(other_freq, freq) or other[3][0].real != loop_ugf:
            raise ValueError("the three sweeps do not match")
    if loop_ugf <= 0:
        raise ValueError("no crossover")
    inputs = np.stack([np.stack([columns[4], columns[0], columns[5]], axis=-1)
                       for _, columns in sweeps], axis=1)
    current = np.stack([-columns[2] for _, columns in sweeps], axis=1)
    current[:, 1] -= 1
    # Far above the crossover the gate follows the drive side through Cc alone, and Y21 is left
    # undetermined there (NaN); fit() wants every point of its band.
    rows = np.max(np.abs(inputs), axis=2, keepdims=True)
    inputs, current = inputs / rows, current / rows[..., 0]
    scaled = inputs / np.max(np.abs(inputs), axis=1, keepdims=True)
    solved = np.linalg.cond(scaled) < 1e9
    y21 = np.full(freq.shape, np.nan + 0j)
    y21[solved] = np.linalg.solve(inputs[solved], current[solved][..., None])[:, 0, 0]
    _, sense_v, probe_v = sweeps[0][1][:3]
    if np.any(sense_v == 0):
        raise ValueError("no sense-side voltage")
    return freq, y21, -probe_v / sense_v, loop_ugf


def fit(freq, y21, loop_ugf):
    """Y21 in the band, fitted as a0 (1 + s/z) / (1 + b1 s + b2 s^2), s in units of the
    crossover: the Rz Cc branch's pole and one above it. Returns a0 and z; a zero in the right
    half plane comes out negative."""
    x = freq / loop_ugf
    keep = (x >= BAND[0]) & (x <= BAND[1])
    if keep.sum() < 10:
        raise ValueError(f"{keep.sum()} points in the fit band")
    s, y = 1j * x[keep], y21[keep]
    if not np.all(np.isfinite(y)):
        raise ValueError("the three sweeps do not determine the output stage in the band")

    # a0 + a1 s - b1 s Y21 - b2 s^2 Y21 = Y21, every unknown real, each row weighted by 1/|Y21|
    rows = np.array([np.ones_like(s), s, -s * y, -s * s * y]).T / np.abs(y)[:, None]
    target = y / np.abs(y)
    solution, *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    misfit = np.max(np.abs(rows @ solution - target))
    if misfit > FIT_ERROR:
        raise ValueError(f"misfit {misfit:.3f} of the output stage's form")
    a0, a1 = solution[:2]
    if a1 == 0:
        raise ValueError("no zero in the fit")
    return a0, a0 / a1


def placement(freq, y21, load, loop_ugf):
    """fz and fnd over the loop's crossover."""
    gm2, zero = fit(freq, y21, loop_ugf)
    at_ugf = np.argmin(np.abs(freq - loop_ugf))
    load_c = load[at_ugf].imag / (2 * np.pi * freq[at_ugf])
    if load_c <= 0:
        raise ValueError("the sense side is not capacitive at the crossover")
    return zero, abs(gm2) / (2 * np.pi * load_c) / loop_ugf


def main(folder):
    names = sorted(os.path.basename(p)[len("amp_v_"):] for p in glob.glob(os.path.join(folder, "amp_v_*")))
    if not names:
        print(f"ampfit: no amp_v_* in {folder}")
        return 1
    figures, misses = [], []
    for name in names:
        try:
            response = read(folder, name)
        except (ValueError, OSError) as error:
            print(f"ampfit: {name}: {error}")
            return 1
        try:
            figures.append((name, *placement(*response)))
        except (ValueError, np.linalg.LinAlgError) as error:
            misses.append(f"ampfit: {name}: {error}")

    # One response that can't be placed takes every figure of the run away, so that the rows
    # fail as not measured while the deck's own figures (phase margin, crossover) stand.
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
