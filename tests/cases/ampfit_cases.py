#!/usr/bin/env python3
"""Known answers for benches/ampfit.py, with responses typed out here from their poles and zeros."""
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ampfit  # noqa: E402

LOOP_UGF = 11.75e6
FREQ = np.logspace(0, 9, 451)


def response(zero, pole, rhp_zero=75e6, third=150e6, gain=1.6e5, dominant=100.0):
    """A two-stage amplifier crossing near 16 MHz: dominant pole, nulling zero, second pole,
    feedforward and third pole."""
    s = 2j * np.pi * FREQ
    return (gain * (1 + s / (2 * np.pi * zero)) * (1 - s / (2 * np.pi * rhp_zero))
            / ((1 + s / (2 * np.pi * dominant)) * (1 + s / (2 * np.pi * pole))
               * (1 + s / (2 * np.pi * third))))


def write(folder, name, values, loop_ugf=LOOP_UGF):
    data = np.column_stack([FREQ, values.real, values.imag, FREQ, np.full(FREQ.shape, loop_ugf)])
    np.savetxt(os.path.join(folder, name), data)


def run(folder):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "ampfit.py"), folder],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures.setdefault(key, []).append(float(value))
    return done.returncode, figures, done.stdout


def cases():
    # KNOWN ANSWERS IN BOTH ORDERS
    for zero, pole in ((34e6, 40e6), (40e6, 34e6)):
        got = ampfit.placement(FREQ, response(zero, pole), LOOP_UGF)
        yield (f"zero {zero/1e6:.0f} MHz, pole {pole/1e6:.0f} MHz",
               abs(got[0] * LOOP_UGF / zero - 1) < 0.02 and abs(got[1] * LOOP_UGF / pole - 1) < 0.02)

    # SHORTED NULLING RESISTOR
    # The nulling zero moves to the right half plane at gm2/Cc and must come out negative.
    got = ampfit.placement(FREQ, response(-110e6, 40e6), LOOP_UGF)
    yield "right-half-plane zero reads negative", got[0] < 0

    # A SHORTED RESISTOR WITH A SECOND ZERO NEARBY
    # Both zeros on the right as a complex pair of natural frequency 100 MHz: negative as well.
    s = 2j * np.pi * FREQ
    pair = (1 - s / (2 * np.pi * 100e6) * 1.4 + (s / (2 * np.pi * 100e6)) ** 2)
    got = ampfit.placement(FREQ, response(1e15, 40e6, rhp_zero=1e15) * pair, LOOP_UGF)
    yield "right-half-plane pair reads negative", abs(got[0] * LOOP_UGF / -100e6 - 1) < 0.05

    with tempfile.TemporaryDirectory() as folder:
        write(folder, "amp_buffer", response(34e6, 40e6))
        code, figures, _ = run(folder)
        yield "printed figures", code == 0 and abs(figures["fz_ratio"][0] - 34e6 / LOOP_UGF) < 0.06

    # GARBLED AND MISSING INPUT
    with tempfile.TemporaryDirectory() as folder:
        code, _, _ = run(folder)
        yield "no response file fails", code != 0
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "amp_buffer"), "w") as handle:
            handle.write("1e3 0.5\nnot a number\n")
        code, _, _ = run(folder)
        yield "garbled file fails", code != 0
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "amp_buffer", response(34e6, 40e6), loop_ugf=0.0)
        code, _, _ = run(folder)
        yield "missing crossover fails", code != 0

    # ONE RESPONSE THAT CAN'T BE PLACED
    # A flat response never crosses unity: no figure at all may be printed for the run.
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "amp_code_0", response(34e6, 40e6))
        write(folder, "amp_code_8", np.full(FREQ.shape, 0.5 + 0j))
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
