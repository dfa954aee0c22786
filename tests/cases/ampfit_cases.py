#!/usr/bin/env python3
"""Known answers for benches/ampfit.py: a Miller output stage typed out from its nulling zero,
the pole of its Rz Cc branch and its bias gate, closed in a unity-gain loop around a 3 pF load,
and the two sweeps that a loop-gain probe would see of it."""
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ampfit  # noqa: E402

LOOP_UGF = 12e6
GM2 = 0.87e-3
LOAD = 3e-12
FREQ = np.logspace(1, 10, 451)
S = 2j * np.pi * FREQ


def stage(zero, pole):
    """Y21 with its zero and pole in Hz; a negative zero lies in the right half plane."""
    return -GM2 * (1 + S / (2 * np.pi * zero)) / (1 + S / (2 * np.pi * pole))


def write(folder, name, y21, bias_gain=lambda first: 0 * first, bias_gm=0.0, loop_ugf=LOOP_UGF):
    """The probe's two sweeps and the bias-line sweep. The first stage drives the gate with
    A1 v(sense), an integrator that crosses near 12 MHz with its mirror pole at 40 MHz, and Cc
    adds a fifth of v(drive). The bias gate follows the sense side with bias_gain(A1), takes
    1 V per ampere of the bias-line injection, and reaches the output through bias_gm. The
    stage's own output admittance is 0.1 mS and 0.3 pF, and the sense side is LOAD."""
    first = -(2 * np.pi * 12e6) ** 2 * LOAD / GM2 / S / (1 + S / (2 * np.pi * 40e6))
    own = -(1e-4 + S * 0.3e-12)
    bias = bias_gain(first)
    load = S * LOAD
    coupling = 0.2
    through = y21 * (first + coupling) + bias_gm * bias + own - load
    for kind, excitation, injected in (("v", y21 * coupling + own, 0), ("i", -1, 0),
                                       ("b", -bias_gm + 0 * S, 1)):
        sense = excitation / through
        drive = sense - 1 if kind == "v" else sense
        probe = -load * sense
        columns = [drive, sense, probe, np.full(FREQ.shape, loop_ugf + 0j),
                   first * sense + coupling * drive, bias * sense + injected]
        data = np.column_stack([FREQ] + [part for c in columns for part in (c.real, c.imag, FREQ)])
        np.savetxt(os.path.join(folder, f"amp_{kind}_{name}"), data[:, :18])


def run(folder):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ampfit.py"), folder],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures.setdefault(key, []).append(float(value))
    return done.returncode, figures, done.stdout


def place(y21, **bias):
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "buffer", y21, **bias)
        return ampfit.placement(*ampfit.read(folder, "buffer"))


def cases():
    fnd = GM2 / (2 * np.pi * LOAD) / LOOP_UGF

    # KNOWN ANSWERS, ZERO ABOVE AND BELOW THE BRANCH POLE
    for zero, pole in ((34e6, 26e6), (26e6, 34e6)):
        got = place(stage(zero, pole))
        yield (f"zero {zero/1e6:.0f} MHz, pole {pole/1e6:.0f} MHz",
               abs(got[0] * LOOP_UGF / zero - 1) < 0.01 and abs(got[1] / fnd - 1) < 0.01)

    # SECOND POLE FROM gm2 AND THE LOAD
    got = place(stage(34e6, 26e6) * 2)
    yield "twice gm2 reads twice the second pole", abs(got[1] / fnd / 2 - 1) < 0.01

    # BIAS GATE THAT FOLLOWS THE LOOP
    # 20 uS on a bias gate that moves three times as much as the sense side, as the core's bias
    # follows va: the bias-line sweep keeps the zero in place.
    got = place(stage(34e6, 26e6), bias_gain=lambda first: 3.0 + 0 * first, bias_gm=-20e-6)
    yield "bias gate driven by the loop", abs(got[0] * LOOP_UGF / 34e6 - 1) < 0.01

    # SHORTED NULLING RESISTOR
    # Y21 = -(gm2 - s Cc): the zero moves to the right half plane at gm2/Cc and reads negative.
    got = place(-(GM2 - S * 1.18e-12))
    yield "right-half-plane zero reads negative", abs(got[0] * LOOP_UGF / -(GM2 / (2 * np.pi * 1.18e-12)) - 1) < 0.01

    # PRINTED FIGURES
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "buffer", stage(34e6, 26e6))
        code, figures, _ = run(folder)
        yield "printed figures", code == 0 and abs(figures["fz_ratio"][0] - 34e6 / LOOP_UGF) < 0.01

    # GARBLED AND MISSING INPUT
    with tempfile.TemporaryDirectory() as folder:
        code, _, _ = run(folder)
        yield "no response file fails", code != 0
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "amp_v_buffer"), "w") as handle:
            handle.write("1e3 0.5\nnot a number\n")
        code, _, _ = run(folder)
        yield "garbled file fails", code != 0
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "buffer", stage(34e6, 26e6), loop_ugf=0.0)
        code, _, _ = run(folder)
        yield "missing crossover fails", code != 0
    for kind in "ib":
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "buffer", stage(34e6, 26e6))
            os.remove(os.path.join(folder, f"amp_{kind}_buffer"))
            code, _, _ = run(folder)
            yield f"missing amp_{kind} sweep fails", code != 0

    # ONE RESPONSE THAT CAN'T BE PLACED
    # A resonance at 50 MHz in one of three responses leaves the output stage's form: no figure
    # may be printed.
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "code_0", stage(34e6, 26e6))
        resonance = 1 + S / (2 * np.pi * 50e6) * 0.2 + (S / (2 * np.pi * 50e6)) ** 2
        write(folder, "code_8", stage(34e6, 26e6) / resonance)
        write(folder, "code_15", stage(34e6, 26e6))
        code, figures, _ = run(folder)
        yield "one unplaced response prints nothing", code == 0 and not figures

def main():
    passed = failed = 0
    for name, verdict in cases():
        print(("pass  " if verdict else "FAIL  ") + name)
        passed += bool(verdict)
        failed += not verdict
    print(f"{passed} passed, {failed} failed")
    return failed != 0


if __name__ == "__main__":
    sys.exit(main())
