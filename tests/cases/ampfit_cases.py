#!/usr/bin/env python3
"""Known answers for benches/ampfit.py: an amplifier typed out from its poles and zeros, closed
around a 2 pF load, and the two sweeps that a loop-gain probe would see of it."""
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


def write(folder, name, gain, loop_ugf=LOOP_UGF, output=1.0):
    """The probe's two sweeps of an amplifier with gain A and output resistance Z driving a 2 pF
    load on the sense side, fed back whole: vs = 1/(1 + A + Z/ZL) with voltage injection and
    Z/(1 + A + Z/ZL) with current injection, vo = vs - 1 and vs, i(vloop) = -vs/ZL."""
    load = 1 / (2j * np.pi * FREQ * 2e-12)
    common = 1 + gain + output / load
    for kind, sense in (("v", 1 / common), ("i", output / common)):
        drive = sense - 1 if kind == "v" else sense
        columns = [drive, sense, -sense, -sense / load, np.full(FREQ.shape, loop_ugf + 0j)]
        data = np.column_stack([FREQ] + [part for c in columns for part in (c.real, c.imag, FREQ)])
        np.savetxt(os.path.join(folder, f"amp_{kind}_{name}"), data[:, :15])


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

    # TWO-PORT SOLVE
    # With 1 kOhm of output resistance into the 2 pF load the loaded gain is A/(1 + jw 1k 2p), a
    # pole at 80 MHz that a slip in a sign or a factor of the solve would move or remove.
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "buffer", response(34e6, 40e6), output=1e3)
        _, loaded, _ = ampfit.read(os.path.join(folder, "amp_v_buffer"), os.path.join(folder, "amp_i_buffer"))
        expect = response(34e6, 40e6) / (1 + 2j * np.pi * FREQ * 1e3 * 2e-12)
        yield "loaded gain from the two sweeps", np.max(np.abs(loaded / expect - 1)) < 1e-4

    with tempfile.TemporaryDirectory() as folder:
        write(folder, "buffer", response(34e6, 40e6))
        code, figures, _ = run(folder)
        yield "printed figures", code == 0 and abs(figures["fz_ratio"][0] - 34e6 / LOOP_UGF) < 0.06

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
        write(folder, "buffer", response(34e6, 40e6), loop_ugf=0.0)
        code, _, _ = run(folder)
        yield "missing crossover fails", code != 0

    with tempfile.TemporaryDirectory() as folder:
        write(folder, "buffer", response(34e6, 40e6))
        os.remove(os.path.join(folder, "amp_i_buffer"))
        code, _, _ = run(folder)
        yield "missing current-injection sweep fails", code != 0

    # ONE RESPONSE THAT CAN'T BE PLACED
    # A flat response never crosses unity: no figure at all may be printed for the run.
    with tempfile.TemporaryDirectory() as folder:
        write(folder, "code_0", response(34e6, 40e6))
        write(folder, "code_8", np.full(FREQ.shape, 0.5 + 0j))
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
