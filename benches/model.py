#!/usr/bin/env python3
"""Holds model/bgr_ref.sv to the transistors at one corner and prints model_err_mv.

Runs as signoff's command bench `model`: the block runs give the model's parameters, the whole
reference gives the points to compare, and the model runs in Icarus and in Verilator.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
MODEL_SOURCES = [os.path.join(ROOT, "model", "bgr_ref.sv"), os.path.join(ROOT, "model", "bgr_ref_points.sv")]
MINUTES = 25
TEMPERATURES = {"cold": -40, "room": 27, "hot": 125}

# every name of a parameter file, in the order written
PARAMETERS = [
    "corner_vdd_v", "vbe_i_a", "vbe_cold_v", "vbe_room_v", "vbe_hot_v",
    "vbe_low_cold_v", "vbe_low_room_v", "vbe_low_hot_v",
    "r_cold_ohm", "r_room_ohm", "r_hot_ohm",
    "vos_ota_cold_v", "vos_ota_room_v", "vos_ota_hot_v",
    "vos_buf_cold_v", "vos_buf_room_v", "vos_buf_hot_v",
    "ib_bias_cold_a", "ib_bias_room_a", "ib_bias_hot_a", "mirror_ratio",
    "line_v_per_v", "vdd_on_v", "t_start_s", "ugf_hz", "pm_deg",
]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# DECKS

def deck(template, header, netlist, path):
    """The template with the signoff header and cells in front and its includes made absolute."""
    with open(os.path.join(BENCHES, template)) as source:
        lines = source.read().split("\n")

    def absolute(line):
        match = re.match(r"^(\s*\.include\s+)(\S+)\s*$", line)
        if match and not os.path.isabs(match.group(2)):
            return match.group(1) + os.path.normpath(os.path.join(BENCHES, match.group(2)))
        return line

    body = [lines[0], f".include {header}", f".include {netlist}"] + [absolute(line) for line in lines[1:]]
    with open(path, "w") as out:
        out.write("\n".join(body))


def ngspice(paths, work):
    """Runs the decks side by side, one ngspice each, and returns their logs."""
    spiceinit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(spiceinit, os.path.join(work, ".spiceinit"))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    runs = []
    for path in paths:
        log = open(os.path.splitext(path)[0] + ".log", "w")
        runs.append((path, log, subprocess.Popen(["ngspice", "-b", path], cwd=work, stdout=log,
                                                 stderr=subprocess.STDOUT, env=environment)))
    texts, failures = {}, []
    for path, log, process in runs:
        try:
            process.wait(timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            failures.append(f"{os.path.basename(path)}: ngspice timed out")
        log.close()
        with open(log.name) as source:
            text = source.read()
        if process.returncode != 0:
            failures.append(f"{os.path.basename(path)}: ngspice exit code {process.returncode}, see {log.name}")
        elif re.search(r"^Error", text, re.M):
            failures.append(f"{os.path.basename(path)}: ngspice error, see {log.name}")
        texts[path] = text
    if failures:
        raise BenchError("; ".join(failures))
    return [texts[path] for path in paths]


# PARSING

def figure(text, name):
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: expected once in the log, found {len(found)} times")
    return float(found[0])


def block_figures(text):
    """Parameters from the block runs' log."""
    values = {}
    rows = re.findall(rf"^block ({NUMBER}) vbe ({NUMBER}) vbe_low ({NUMBER}) r_unit ({NUMBER}) "
                      rf"vos_ota ({NUMBER}) vos_buf ({NUMBER}) ib_bias ({NUMBER})\s*$", text, re.M)
    by_temperature = {float(row[0]): [float(value) for value in row[1:]] for row in rows}
    for label, temperature in TEMPERATURES.items():
        if len(rows) != 3 or temperature not in by_temperature:
            raise BenchError(f"block runs: no line for {temperature} C")
        vbe, vbe_low, r_unit, vos_ota, vos_buf, ib_bias = by_temperature[temperature]
        values[f"vbe_{label}_v"] = vbe
        values[f"vbe_low_{label}_v"] = vbe_low
        values[f"r_{label}_ohm"] = r_unit
        values[f"vos_ota_{label}_v"] = vos_ota
        values[f"vos_buf_{label}_v"] = vos_buf
        values[f"ib_bias_{label}_a"] = ib_bias
    mirror = re.findall(rf"^block mirror ({NUMBER}) sense ({NUMBER})\s*$", text, re.M)
    if len(mirror) != 1:
        raise BenchError("block runs: no mirror line")
    if float(mirror[0][1]) < 0.05:
        raise BenchError(f"block runs: the core's npn are off at the mirror's balance (sense {mirror[0][1]} V)")
    values["mirror_ratio"] = float(mirror[0][0])
    loop = re.findall(rf"^block loop ugf ({NUMBER}) pm ({NUMBER})\s*$", text, re.M)
    if len(loop) != 1:
        raise BenchError("block runs: no buffer loop line")
    values["ugf_hz"], values["pm_deg"] = float(loop[0][0]), float(loop[0][1])
    return values


def reference_points(text):
    """(temperature, code, vref) of the whole reference, from its 'point' lines."""
    points = [(float(t), int(float(c)), float(v))
              for t, c, v in re.findall(rf"^point ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text, re.M)]
    codes = {code for t, code, v in points if abs(t - 27) < 1e-9}
    if not {0, 1, 2, 4, 8, 15} <= codes:
        raise BenchError(f"reference: codes at 27 C are {sorted(codes)}")
    if len(points) < 6 + 25:
        raise BenchError(f"reference: {len(points)} points, expected 31 or more")
    return points


def write_parameters(path, values, corner):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as out:
        out.write(f"# parameters at {corner}, typed out by benches/model.py from its block runs\n")
        for name in PARAMETERS:
            out.write(f"{name} {values[name]:.9g}\n")


def read_parameters(path):
    """The parameter file as the model reads it, for the bench's own checks."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: no parameter file")
    values = {}
    with open(path) as source:
        for number, line in enumerate(source, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            parts = text.split()
            if len(parts) != 2 or parts[0] not in PARAMETERS or not re.fullmatch(NUMBER, parts[1]):
                raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
            if parts[0] in values:
                raise BenchError(f"{path}:{number}: {parts[0]} given twice")
            values[parts[0]] = float(parts[1])
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"{path}: missing {', '.join(missing)}")
    return values


def model_points(path):
    """(temperature, code, vdd, vref) written by model/bgr_ref_points.sv."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: the model wrote nothing")
    points = []
    with open(path) as source:
        for line in source:
            parts = line.split()
            if len(parts) != 4 or not all(re.fullmatch(NUMBER, part) for part in parts):
                raise BenchError(f"{path}: cannot read '{line.strip()}'")
            temperature, code, vdd, vref = (float(part) for part in parts)
            if vref != vref:
                raise BenchError(f"{path}: vref is not a number at {temperature} C, code {code}")
            points.append((temperature, int(code), vdd, vref))
    return points


# COMPARISON

def compare(reference, model):
    """Largest |model - transistors| in mV, and the point where it sits."""
    if len(reference) != len(model) or not reference:
        raise BenchError(f"{len(reference)} transistor points against {len(model)} model points")
    worst = None
    for (t_ref, code_ref, v_ref), (t_model, code_model, vdd, v_model) in zip(reference, model):
        if abs(t_ref - t_model) > 1e-3 or code_ref != code_model:
            raise BenchError(f"point order differs: {t_ref} C code {code_ref} against {t_model} C code {code_model}")
        error = 1e3 * (v_model - v_ref)
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, t_ref, code_ref)
    return worst


# SIMULATORS

def run(command, work, name):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: timed out")
    with open(os.path.join(work, name + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: exit code {result.returncode}, see {os.path.join(work, name + '.log')}")
    return result.stdout + result.stderr


def icarus(work, parameters, points, out):
    run(["iverilog", "-g2012", "-o", "bgr_ref_points.vvp"] + MODEL_SOURCES, work, "icarus_build")
    run(["vvp", "-n", "bgr_ref_points.vvp", f"+params={parameters}", f"+points={points}", f"+out={out}"],
        work, "icarus")


def verilator(work, parameters, points, out):
    log = run(["verilator", "--binary", "--timing", "-Wall", "-j", "1", "--top-module", "bgr_ref_points",
               "--Mdir", "verilator_build"] + MODEL_SOURCES, work, "verilator_build")
    if re.search(r"^%Warning", log, re.M):
        raise BenchError("verilator_build: warnings, see verilator_build.log")
    run([os.path.join(work, "verilator_build", "Vbgr_ref_points"), f"+params={parameters}",
         f"+points={points}", f"+out={out}"], work, "verilator")


# BENCH

def main():
    work = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])

    names = ("model_blocks", "model_codes", "model_ref", "model_startup")
    paths = [os.path.join(work, name + ".sp") for name in names]
    for name, path in zip(names, paths):
        deck(name + ".sp", header, netlist, path)
    texts = dict(zip(names, ngspice(paths, work)))

    values = block_figures(texts["model_blocks"])
    values["corner_vdd_v"] = vdd
    values["vbe_i_a"] = 1.43e-6
    values["line_v_per_v"] = figure(texts["model_ref"], "line_v_per_v")
    values["vdd_on_v"] = figure(texts["model_ref"], "vdd_on_v")
    # model_startup.sp ramps the supply from 0 in 10 us
    values["t_start_s"] = figure(texts["model_startup"], "t_settle_s") - 10e-6 * values["vdd_on_v"] / vdd
    if values["t_start_s"] < 0:
        raise BenchError(f"start-up: settled before the supply reached {values['vdd_on_v']} V")
    parameters = os.path.join(work, "bgr_ref.params")
    write_parameters(parameters, values, corner)
    read_parameters(parameters)

    reference = reference_points(texts["model_codes"] + texts["model_ref"])
    points = os.path.join(work, "points.txt")
    with open(points, "w") as out:
        for temperature, code, _ in reference:
            out.write(f"{temperature:.3f} {code} {vdd:.4f}\n")

    results = {}
    for name, simulate in (("icarus", icarus), ("verilator", verilator)):
        out = os.path.join(work, f"model_{name}.txt")
        simulate(work, parameters, points, out)
        results[name] = model_points(out)
    for a, b in zip(results["icarus"], results["verilator"]):
        if abs(a[3] - b[3]) > 1e-6:
            raise BenchError(f"Icarus and Verilator differ at {a[0]} C, code {a[1]}: {a[3]} and {b[3]} V")

    with open(os.path.join(work, "model_compare.txt"), "w") as out:
        out.write("temp_c code transistors_v model_v error_mv\n")
        for (temperature, code, v_ref), (_, _, _, v_model) in zip(reference, results["icarus"]):
            out.write(f"{temperature:.1f} {code} {v_ref:.6f} {v_model:.6f} {1e3 * (v_model - v_ref):+.3f}\n")
    worst = compare(reference, results["icarus"])
    print(f"worst point: {worst[1]:.1f} C, code {worst[2]}, {worst[0]:+.3f} mV")
    print(f"model_err_mv = {abs(worst[0]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
