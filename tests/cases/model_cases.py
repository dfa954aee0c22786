#!/usr/bin/env python3
"""Known answers for benches/model.py: log parsing, the parameter file and the comparison."""
import os
import re
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

BLOCKS = """
block -40 vbe 0.764209 vbe_low 0.710544 r_unit 2466.3 vos_ota -4.28958E-05 vos_buf -0.000328898 ib_bias 3.63031E-09
block 27 vbe 0.67484 vbe_low 0.620053 r_unit 2485.02 vos_ota -6.71153E-05 vos_buf -0.000442299 ib_bias 8.21772E-09
block 125 vbe 0.534875 vbe_low 0.465000 r_unit 2528.01 vos_ota -0.000241684 vos_buf -0.000783088 ib_bias 1.68682E-08
block mirror 0.999572 sense 0.265979
block loop ugf 1.28328E+07 pm 75.1881
"""
FAILURES = []


def check(name, condition):
    print(f"{'pass' if condition else 'FAIL'}  {name}")
    if not condition:
        FAILURES.append(name)


def refused(name, action):
    try:
        action()
    except model.BenchError as error:
        check(name, True)
        return str(error)
    check(name, False)
    return ""


def reference_text(codes=(0, 1, 2, 4, 8, 15), drift=25):
    lines = [f"point 27 {code} {0.9 + 0.007 * (code - 8):.6f}" for code in codes]
    lines += [f"point {27 + 7 * k} 8 0.9001" for k in range(drift)]
    return "\n".join(lines) + "\n"


# BLOCK RUNS
values = model.block_figures(BLOCKS)
check("blocks: VBE at each temperature", values["vbe_cold_v"] == 0.764209 and values["vbe_hot_v"] == 0.534875)
check("blocks: low-current VBE at each temperature", values["vbe_low_room_v"] == 0.620053 and values["vbe_low_hot_v"] == 0.465)
check("blocks: offsets keep their sign", values["vos_ota_hot_v"] < 0 and values["vos_buf_room_v"] == -0.000442299)
check("blocks: bias base current and mirror", values["ib_bias_hot_a"] == 1.68682e-8 and values["mirror_ratio"] == 0.999572)
refused("blocks: a mirror balanced with the npn off is refused",
        lambda: model.block_figures(BLOCKS.replace("sense 0.265979", "sense -0.07")))
refused("blocks: no mirror line is refused", lambda: model.block_figures(BLOCKS.replace("block mirror", "mirror")))
check("blocks: buffer loop", values["ugf_hz"] == 1.28328e7 and values["pm_deg"] == 75.1881)
refused("blocks: a missing temperature is refused", lambda: model.block_figures(BLOCKS.replace("block 125", "block 100")))
refused("blocks: a garbled value is refused", lambda: model.block_figures(BLOCKS.replace("0.67484", "0.67x84")))
refused("blocks: no loop line is refused", lambda: model.block_figures(BLOCKS.split("block loop")[0]))

# FIGURES
check("figure: read once", model.figure("line_v_per_v = -2.5e-05\n", "line_v_per_v") == -2.5e-05)
refused("figure: missing is refused", lambda: model.figure("vdd_on_v = 2.1\n", "t_start_s"))
refused("figure: printed twice is refused", lambda: model.figure("t_start_s = 1\nt_start_s = 2\n", "t_start_s"))

# REFERENCE POINTS
points = model.reference_points(reference_text())
check("reference: every point read", len(points) == 31 and points[0] == (27.0, 0, 0.844))
refused("reference: a missing pin code is refused", lambda: model.reference_points(reference_text(codes=(0, 1, 4, 8, 15))))
refused("reference: a short drift is refused", lambda: model.reference_points(reference_text(drift=10)))

# PARAMETER FILE
with tempfile.TemporaryDirectory() as folder:
    path = os.path.join(folder, "bgr_ref.params")
    full = dict(values, corner_vdd_v=3.3, vbe_i_a=1.43e-6, line_v_per_v=2e-5, vdd_on_v=2.1, t_start_s=8e-6)
    model.write_parameters(path, full, "tt")
    back = model.read_parameters(path)
    check("parameters: written and read back", all(abs(back[name] - full[name]) <= 1e-8 * abs(full[name])
                                                      for name in model.PARAMETERS))
    refused("parameters: a missing name is refused on writing",
            lambda: model.write_parameters(path, {k: v for k, v in full.items() if k != "pm_deg"}, "tt"))
    text = open(path).read()
    for name, broken in (("garbled value", text.replace("vdd_on_v 2.1", "vdd_on_v 2.1x")),
                         ("repeated name", text + "pm_deg 70\n"),
                         ("unknown name", text + "gain_db 90\n"),
                         ("missing name", text.replace("ugf_hz", "# ugf_hz"))):
        with open(path, "w") as out:
            out.write(broken)
        refused(f"parameters: {name} is refused", lambda: model.read_parameters(path))
    refused("parameters: no file is refused", lambda: model.read_parameters(os.path.join(folder, "none.params")))

    # MODEL OUTPUT
    out = os.path.join(folder, "model.txt")
    with open(out, "w") as handle:
        handle.write("27.000000 8 3.300000 0.900000000\n")
    check("model output: read", model.model_points(out) == [(27.0, 8, 3.3, 0.9)])
    with open(out, "w") as handle:
        handle.write("27.000000 8 3.300000 nan\n")
    refused("model output: NaN is refused", lambda: model.model_points(out))
    with open(out, "w") as handle:
        handle.write("27.000000 8 3.300000\n")
    refused("model output: a short line is refused", lambda: model.model_points(out))
    refused("model output: no file is refused", lambda: model.model_points(os.path.join(folder, "none.txt")))

# COMPARISON
reference = [(27.0, 0, 0.844), (27.0, 8, 0.900), (125.0, 8, 0.8990)]
lower = [(27.0, 0, 3.3, 0.8445), (27.0, 8, 3.3, 0.9002), (125.0, 8, 3.3, 0.8978)]
worst = model.compare(reference, lower)
check("compare: largest error with its sign and point", abs(worst[0] + 1.2) < 1e-9 and worst[1:] == (125.0, 8))
higher = [(27.0, 0, 3.3, 0.8425), (27.0, 8, 3.3, 0.9002), (125.0, 8, 3.3, 0.8998)]
worst = model.compare(reference, higher)
check("compare: the larger of unequal errors in the other order", abs(worst[0] + 1.5) < 1e-9 and worst[1:] == (27.0, 0))
check("compare: a factor of 2 shows", abs(model.compare(reference[:1], [(27.0, 0, 3.3, 0.846)])[0] - 2.0) < 1e-9)
refused("compare: a point out of order is refused", lambda: model.compare(reference, list(reversed(lower))))
refused("compare: a missing point is refused", lambda: model.compare(reference, lower[:2]))

# DESIGNED TAP MAP
# The model's unit counts must be the ones spice/gen_units.py builds, never measured ones.
sys.path.insert(0, os.path.join(ROOT, "spice"))
import gen_units  # noqa: E402
source = open(os.path.join(ROOT, "model", "bgr_ref.sv")).read()
taps = {int(k): float(v) for k, v in re.findall(r"^\s+(\d+): return ([\d.]+);", source, re.M)}
taps[15] = float(re.search(r"default: return ([\d.]+);", source).group(1))
built = gen_units.built()
check("model: the 16 taps as built", len(taps) == 16 and
      all(abs(taps[k] - built["taps"][k]) < 1e-5 for k in range(16)))
for name, key in (("R1_UNITS", "r1"), ("RD_UNITS", "rd"), ("R2_UNITS", "r2"), ("R3_UNITS", "r3")):
    value = float(re.search(rf"localparam real {name} = ([\d.]+);", source).group(1))
    check(f"model: {name} as built", abs(value - built[key]) < 1e-5)

print(f"{len(FAILURES)} failed")
sys.exit(1 if FAILURES else 0)
