#!/usr/bin/env python3
"""Nulling zero and second pole of a Miller amplifier, from the two sweeps of a loop-gain probe.

A stability deck writes, for each sweep of loopgain.ctl (voltage injection to amp_v_NAME,
current injection to amp_i_NAME), the nets on both sides of the cut, the current through the
probe's source, the loop's crossover, the output stage's gate and its bias gate. With nothing
but the output stage on the drive side of the cut, its output current is
i = Y21 v(gate) + Y22 v(drive) + Y23 v(bias). Taking Y22 out between the two sweeps leaves
P = Y21 Q + Y23 R at each frequency. The bias gate's term can't be told apart from the zero,
so R/Q must stay small in the band, or the response is not placed (in the core the bias follows
va, which the loop drives). The nulling zero is the zero of
Y21 = -(gm2 + s Cc (gm2 Rz - 1)) / (1 + s Cc Rz), and the second pole is gm2 / (2 pi CL) with
CL the sense side's capacitance at the crossover. The script prints fz_ratio and fnd_ratio for
each NAME, both over the loop's crossover.
"""
import glob
import os
import sys

import numpy as np

BAND = (0.1, 10)    # fit band around the loop's crossover
FIT_ERROR = 0.02    # largest relative misfit in the band
QUIET = 0.05        # largest |R/Q| in the band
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


def read(path_v, path_i):
    """Frequency, the three per-frequency terms P, Q and R, and the crossover.

    The drive side's current into the probe is i = -i(vloop) with voltage injection and
    i = -i(vloop) - 1 with the 1 A current injection into the drive side. With the stage's own
    admittance Y22 taken out of i = Y21 v(gate) + Y22 v(drive) + Y23 v(bias) between the two
    sweeps, P = Y21 Q + Y23 R at each frequency."""
    freq, (drive_v, sense_v, probe_v, ugf_v, gate_v, bias_v) = sweep(path_v)
    freq_i, (drive_i, sense_i, probe_i, ugf_i, gate_i, bias_i) = sweep(path_i)
    if len(freq_i) != len(freq) or not np.allclose(freq_i, freq) or ugf_i[0] != ugf_v[0]:
        raise ValueError("the two sweeps do not match")
    loop_ugf = ugf_v[0].real
    if loop_ugf <= 0:
        raise ValueError("no crossover")
    out_v, out_i = -probe_v, -probe_i - 1
    terms = [out_v * drive_i - out_i * drive_v, gate_v * drive_i - gate_i * drive_v,
             bias_v * drive_i - bias_i * drive_v]
    if np.any(terms[0] == 0) or np.any(terms[1] == 0) or np.any(sense_v == 0):
        raise ValueError("the two sweeps do not determine the output stage")
    load = -probe_v / sense_v
    return freq, terms, load, loop_ugf


def fit(freq, terms, loop_ugf):
    """Y21 = P/Q in the band, fitted as a0 (1 + s/z) / (1 + b1 s + b2 s^2), s in units of the
    crossover: the Rz Cc branch's pole and one above it. Returns a0 and z; a zero in the right
    half plane comes out negative."""
    x = freq / loop_ugf
    keep = (x >= BAND[0]) & (x <= BAND[1])
    if keep.sum() < 10:
        raise ValueError(f"{keep.sum()} points in the fit band")
    s = 1j * x[keep]
    p, q, r = (term[keep] for term in terms)
    quiet = np.max(np.abs(r / q))
    if quiet > QUIET:
        raise ValueError(f"the bias gate moves {quiet:.3f} of the stage's gate with the loop")
    y21 = p / q

    # a0 + a1 s - b1 s Y21 - b2 s^2 Y21 = Y21, every unknown real, each row weighted by 1/|Y21|
    rows = np.array([np.ones_like(s), s, -s * y21, -s * s * y21]).T / np.abs(y21)[:, None]
    target = y21 / np.abs(y21)
    solution, *_ = np.linalg.lstsq(np.vstack([rows.real, rows.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    misfit = np.max(np.abs(rows @ solution - target))
    if misfit > FIT_ERROR:
        raise ValueError(f"misfit {misfit:.3f} of the output stage's form")
    a0, a1 = solution[:2]
    if a1 == 0:
        raise ValueError("no zero in the fit")
    return a0, a0 / a1


def placement(freq, terms, load, loop_ugf):
    """fz and fnd over the loop's crossover."""
    gm2, zero = fit(freq, terms, loop_ugf)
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
            response = read(os.path.join(folder, "amp_v_" + name), os.path.join(folder, "amp_i_" + name))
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
