import argparse
import os
import re
import sys
import warnings

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MultipleLocator

SIZE = (8, 5)    # inches, at DPI
DPI = 100
CORNERS = (("tt", 3.3, "tab:blue"), ("ss_cold", 2.7, "tab:green"), ("ff_hot", 3.6, "tab:red"))
STARTUP_TEMPS = ((-40, "tab:blue"), (125, "tab:red"))
CORE_CODES = ((0, "tab:green"), (8, "tab:blue"), (15, "tab:red"))
CODES = 16
TARGET = 0.9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class DataError(Exception):
    pass


# RUN FOLDERS
def conditions(folder):
    """Supply and temperature from the title line of a run's deck, None where unreadable."""
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            title = handle.readline()
    except OSError:
        return None
    match = re.match(r"\*\s*run at \w+, ([-0-9.]+) V, ([-0-9.]+) C", title)
    return (float(match.group(1)), float(match.group(2))) if match else None


def runs(spec, bench, corner, vdd, temp, sample=r""):
    """Run folders of a bench at one corner, supply and temperature, by number where sample is
    a pattern. The folder name holds the corner and the sample, the deck the conditions."""
    bench_folder = os.path.join(spec, bench)
    try:
        names = sorted(os.listdir(bench_folder), key=lambda name: (len(name), name))
    except OSError as error:
        raise DataError(f"can't read {bench_folder} ({error.strerror})")
    pattern = re.compile(re.escape(corner) + r"(?:_temp_[-0-9.]+)?(?:_vdd_[0-9.]+)?" + sample)
    found = {}
    for name in names:
        match = pattern.fullmatch(name)
        folder = os.path.join(bench_folder, name)
        if match and conditions(folder) == (vdd, temp):
            found.setdefault(int(match.group(1)) if match.groups() else 0, folder)
    return found


def run_folder(spec, bench, corner, vdd, temp):
    found = runs(spec, bench, corner, vdd, temp)
    if not found:
        raise DataError(f"no run of {bench} at {corner}, {vdd} V, {temp} C in {spec}")
    return found[0]


def log_lines(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise DataError(f"can't read {path} ({error.strerror})")


def figures(folder):
    """Every "name = number" line of a run's log, the last value of each name."""
    found = {}
    for line in log_lines(folder):
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def printed(found, name, folder):
    if name not in found:
        raise DataError(f"{folder}/run.log: no figure {name}")
    return found[name]


def table(folder, name, columns, rows=2):
    """A wrdata file, checked for its column count, its length and finite values."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise DataError(f"no file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")    # an empty file is refused below
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"can't read {path} ({error})")
    if data.shape[1] != columns or data.shape[0] < rows:
        raise DataError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected {rows} or more of {columns}")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: values not finite")
    return data


def complex_sweep(folder, name):
    data = table(folder, name, 3, rows=10)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# DATA OF EACH BENCH
def drift(folder):
    """Temperature and vref from -40 to 125 C at the trimmed code, with the run's figures."""
    cold = table(folder, "drift_cold", 2)
    hot = table(folder, "drift_hot", 2)
    points = np.vstack([cold[::-1], hot[1:]])
    temp = points[:, 0]
    if np.any(np.diff(temp) <= 0) or abs(temp[0] + 40) > 0.01 or abs(temp[-1] - 125) > 0.01:
        raise DataError(f"{folder}: drift_cold and drift_hot do not run from -40 to 125 C in order")
    found = figures(folder)
    return temp, points[:, 1], printed(found, "code", folder), printed(found, "tc_ppm", folder)


def trim_drift(spec):
    corners = []
    for corner, vdd, colour in CORNERS:
        corners.append((corner, vdd, colour, drift(run_folder(spec, "trim_tc", corner, vdd, 27))))

    # MISMATCH SAMPLES
    found = runs(spec, "trim_tc", "tt", 3.3, 27, sample=r"_sample_(\d+)")
    if not found:
        raise DataError(f"no mismatch sample of trim_tc at tt, 3.3 V, 27 C in {spec}")
    missing = sorted(set(range(1, max(found) + 1)) - set(found))
    if missing:
        raise DataError(f"trim_tc samples {missing} at tt, 3.3 V, 27 C missing in {spec}")
    samples = [drift(found[number]) for number in sorted(found)]
    return corners, samples


def trim_steps(spec):
    corners = []
    for corner, vdd, colour in CORNERS:
        folder = run_folder(spec, "trim_steps", corner, vdd, 27)
        vref = {}
        for line in log_lines(folder):
            match = re.match(r"code (\d+) vref ([-+0-9.eE]+) V", line)
            if match:
                vref[int(match.group(1))] = float(match.group(2))
        if sorted(vref) != list(range(CODES)):
            missing = sorted(set(range(CODES)) - set(vref))
            raise DataError(f"{folder}/run.log: no vref for codes {missing}")
        corners.append((corner, vdd, colour, [vref[code] for code in range(CODES)]))
    return corners


def startup(spec):
    runs = []
    for temp, colour in STARTUP_TEMPS:
        folder = run_folder(spec, "startup", "tt", 3.3, temp)
        data = table(folder, "startup_wave", 4, rows=100)
        if not np.array_equal(data[:, 0], data[:, 2]):
            raise DataError(f"{folder}/startup_wave: vdd and vref on different time points")
        found = figures(folder)
        runs.append((temp, colour, data[:, 0], data[:, 1], data[:, 3],
                     printed(found, "t_settle_us", folder)))
    return runs


def margin(found, folder):
    return printed(found, "pm_deg", folder), printed(found, "ugf_mhz", folder)


def loop_gain(spec):
    folder = run_folder(spec, "stb_buffer", "tt", 3.3, 27)
    buffer = [("buffer", "tab:blue", *complex_sweep(folder, "loop_gain_buffer"),
               *margin(figures(folder), folder))]

    # The core deck prints the margin of each code after its "code N" line.
    folder = run_folder(spec, "stb_core", "tt", 3.3, 27)
    by_code = {}
    code = None
    for line in log_lines(folder):
        match = re.fullmatch(r"code (\d+)", line.strip())
        if match:
            code = int(match.group(1))
            by_code[code] = {}
        match = FIGURE.match(line)
        if match and code is not None:
            by_code[code][match.group(1)] = float(match.group(2))
    core = []
    for code, colour in CORE_CODES:
        name = f"loop_gain_core_code_{code}"
        if code not in by_code:
            raise DataError(f"{folder}/run.log: no code {code}")
        core.append((f"code {code}", colour, *complex_sweep(folder, name),
                     *margin(by_code[code], folder)))
    return buffer, core


def psrr(spec):
    folder = run_folder(spec, "psrr", "tt", 3.3, 27)
    freq, gain = complex_sweep(folder, "psrr_sweep")
    rejection = -20 * np.log10(np.abs(gain))

    # The curve is a second analysis, so it must meet the printed 1 kHz figure.
    figure_1k = printed(figures(folder), "psrr_1k_db", folder)
    curve_1k = np.interp(3, np.log10(freq), rejection)
    if abs(curve_1k - figure_1k) > 0.1:
        raise DataError(f"{folder}/psrr_sweep: {curve_1k:.2f} dB at 1 kHz, "
                        f"the run printed {figure_1k:.2f} dB")
    return freq, rejection, figure_1k


# DRAWING
def new_figure(rows=1):
    picture, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="major", color="0.85")
        axis.grid(True, which="minor", color="0.93", linewidth=0.5)
    return picture, axes[:, 0]


def save(picture, out, name, spec):
    picture.text(0.01, 0.01, f"generated by sim/plots.py from {spec}", fontsize=7, color="0.45")
    picture.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(out, name)
    picture.savefig(path, dpi=DPI, facecolor="white")
    plt.close(picture)
    print(f"plots: {path}")


def draw_drift(data, out, spec):
    corners, samples = data
    picture, (axis,) = new_figure()
    for corner, vdd, colour, (temp, vref, code, tc) in corners:
        axis.plot(temp, vref, color=colour, marker=".",
                  label=f"{corner}, {vdd} V, code {code:.0f}, {tc:.1f} ppm/C")
    axis.set_title("Trimmed output against temperature, trim at 27 C")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("vref (V)")
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.legend(loc="best")
    save(picture, out, "vref_temp_corners.png", spec)

    picture, (axis,) = new_figure()
    for temp, vref, _, _ in samples:
        axis.plot(temp, vref, color="tab:blue", linewidth=0.8, alpha=0.6)
    worst = max(tc for _, _, _, tc in samples)
    axis.plot([], [], color="tab:blue",
              label=f"{len(samples)} mismatch samples, worst {worst:.1f} ppm/C")
    _, _, _, (temp, vref, _, tc) = corners[0]
    axis.plot(temp, vref, color="black", linestyle="--", label=f"no mismatch, {tc:.1f} ppm/C")
    axis.margins(y=0.2)    # room for the legend
    axis.set_title("Trimmed output against temperature, mismatch, tt, 3.3 V")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("vref (V)")
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.legend(loc="best")
    save(picture, out, "vref_temp_mismatch.png", spec)


def draw_trim(corners, out, spec):
    picture, (axis,) = new_figure()
    for corner, vdd, colour, vref in corners:
        axis.plot(range(CODES), vref, color=colour, marker="o", markersize=4, label=f"{corner}, {vdd} V")
    axis.axhline(TARGET, color="0.4", linestyle=":", label=f"{TARGET:.3f} V")
    axis.set_title("Trim transfer at 27 C")
    axis.set_xlabel("Trim code")
    axis.set_ylabel("vref (V)")
    axis.set_xticks(range(CODES))
    axis.legend()
    save(picture, out, "trim_transfer.png", spec)


def draw_startup(runs, out, spec):
    picture, (axis,) = new_figure()
    for index, (temp, colour, time, vdd, vref, settle) in enumerate(runs):
        axis.plot(1e6 * time, vdd, color="0.3", linestyle="--", linewidth=1,
                  label="vdd, both temperatures" if index == 0 else None)
        axis.plot(1e6 * time, vref, color=colour, label=f"vref, {temp} C, settled in {settle:.1f} us")

    # Twice the slowest settling, in whole 10 us, keeps the ramp and the settling readable.
    run_end = min(1e6 * time[-1] for _, _, time, _, _, _ in runs)
    window = min(run_end, max(20, 10 * np.ceil(2 * max(run[5] for run in runs) / 10)))
    axis.set_title("Power-up from a 10 us supply ramp, tt, code 8, 2 pF")
    axis.set_xlabel(f"Time (us), the first {window:.0f} us of {run_end:.0f} us" if window < run_end
                    else "Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.set_xlim(0, window)
    axis.legend(loc="center right")
    save(picture, out, "startup.png", spec)


def draw_loop(curves, title, out, name, spec):
    picture, (magnitude, phase) = new_figure(rows=2)
    for label, colour, freq, gain, pm, ugf in curves:
        text = f"{label}, PM {pm:.1f} deg at {1e3 * ugf:.0f} kHz" if ugf < 1 else \
            f"{label}, PM {pm:.1f} deg at {ugf:.2f} MHz"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), color=colour, label=text)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), color=colour)
        magnitude.axvline(1e6 * ugf, color=colour, linestyle=":", linewidth=0.8)
        phase.axvline(1e6 * ugf, color=colour, linestyle=":", linewidth=0.8)
    magnitude.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    magnitude.set_title(title)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    low = min(np.degrees(np.unwrap(np.angle(gain))).min() for _, _, _, gain, _, _ in curves)
    phase.yaxis.set_major_locator(MultipleLocator(45 if low > -360 else 90 if low > -720 else 180))
    magnitude.legend(loc="lower left")
    save(picture, out, name, spec)


def draw_psrr(data, out, spec):
    freq, rejection, figure_1k = data
    picture, (axis,) = new_figure()
    axis.semilogx(freq, rejection, color="tab:blue", label="vdd to vref")
    axis.plot(1e3, figure_1k, color="black", marker="o", linestyle="none",
              label=f"{figure_1k:.1f} dB at 1 kHz")
    axis.set_title("Supply rejection, tt, 3.3 V, 27 C, code 8, 2 pF")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend()
    save(picture, out, "psrr.png", spec)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default="build/signoff/bgr/spec")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    spec = arguments.spec.rstrip("/")
    if not os.path.isdir(spec):
        sys.exit(f"plots: no spec folder {spec}")

    # Every curve is read before the first picture is drawn, so a missing run leaves none.
    try:
        drift_data = trim_drift(spec)
        trim_data = trim_steps(spec)
        startup_data = startup(spec)
        buffer, core = loop_gain(spec)
        psrr_data = psrr(spec)
    except DataError as error:
        sys.exit(f"plots: {error}")

    os.makedirs(arguments.out, exist_ok=True)
    draw_drift(drift_data, arguments.out, spec)
    draw_trim(trim_data, arguments.out, spec)
    draw_startup(startup_data, arguments.out, spec)
    draw_loop(buffer, "Buffer loop gain, tt, 3.3 V, 27 C, code 8, 2 pF", arguments.out,
              "loop_buffer.png", spec)
    draw_loop(core, "Core loop gain, tt, 3.3 V, 27 C, 2 pF", arguments.out, "loop_core.png", spec)
    draw_psrr(psrr_data, arguments.out, spec)


main()
