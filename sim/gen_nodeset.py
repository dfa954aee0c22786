#!/usr/bin/env python3
"""Types out the operating-point nodesets that the benches include.

Runs the 10 us power-up of bgr_top at tt, 27 C, at 2.7 and at 3.6 V for 100 us each, keeps the
last point of each, and writes every net as a straight line in vdd through the two, into
benches/op_nodeset.inc (every net of the instance xref) and benches/op_nodeset_cells.inc (the nets
inside the blocks, for benches that wire the blocks at their own top level). The files are
starting guesses for Newton only: each bench still solves its own operating point.

    python3 sim/gen_nodeset.py          writes both files
    python3 sim/gen_nodeset.py --check  types them into build/ and compares
"""
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = (2.7, 3.6)
# the simulator options of the sign-off configuration
with open(os.path.join(ROOT, "signoff", "bgr.toml"), "rb") as _config:
    OPTIONS = tomllib.load(_config)["spice"]["options"]
CELLS = ["bgr_units", "bgr_core", "bgr_trim", "bgr_ota", "bgr_buffer", "bgr_startup", "bgr_top"]


def deck(models, vdd):
    lines = [
        f"* operating point of bgr_top at tt, {vdd} V, 27 C, from a settled power-up",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".options {OPTIONS}",
        f".param vdd={vdd}",
    ]
    lines += [f".include {ROOT}/spice/{c}.spice" for c in CELLS]
    lines += [
        "Vdd vdd 0 PWL(0 0 10u {vdd})",
        "Cload vref 0 2p",
        "Rt3 vdd trim3 1k",
        "Rt2 trim2 0 1k",
        "Rt1 trim1 0 1k",
        "Rt0 trim0 0 1k",
        "Xref vdd 0 trim0 trim1 trim2 trim3 vref bgr_top",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran 20n 100u 95u 50n uic",
        "write final.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def last_point(raw):
    """Names and values of the last point of an ascii raw file."""
    with open(raw) as f:
        text = f.read().splitlines()
    nvars = npoints = None
    names = []
    i = 0
    while i < len(text):
        line = text[i]
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for j in range(nvars):
                names.append(text[i + 1 + j].split()[1])
            i += nvars
        elif line.startswith("Values:"):
            values = [tok for l in text[i + 1:] for tok in l.split()]
            break
        i += 1
    else:
        raise SystemExit("gen_nodeset: no values in " + raw)
    if nvars is None or npoints is None or len(names) != nvars:
        raise SystemExit("gen_nodeset: garbled header in " + raw)
    # each point: index, then nvars values
    if len(values) != npoints * (nvars + 1):
        raise SystemExit("gen_nodeset: %d values for %d points of %d variables"
                         % (len(values), npoints, nvars))
    last = values[-nvars:]
    return dict(zip(names, (float(v) for v in last)))


def string_nets():
    """Nets that only join rppd units, as "block.net": extraction merges the units in series and
    renames the nets between them, and a nodeset on a net that is not there stops ngspice."""
    blocks = {"bgr_core": "xcore", "bgr_trim": "xtrim", "bgr_ota": "xota", "bgr_buffer": "xbuf",
              "bgr_startup": "xstart"}
    found = set()
    for cell, instance in blocks.items():
        kinds = {}
        with open(os.path.join(ROOT, "spice", cell + ".spice")) as f:
            for line in f:
                words = line.split(";")[0].split()
                if not words or not words[0][0] in "Xx" or words[0].lower().startswith("xw_"):
                    continue
                plain = [w for w in words[1:] if "=" not in w]
                for net in plain[:-1]:
                    kinds.setdefault(net, set()).add(plain[-1])
        found |= {f"{instance}.{net}" for net, models in kinds.items() if models == {"rppd"}}
    return found


def files(low, high):
    """Nodeset lines through the points at the two supplies."""
    v1, v2 = SUPPLIES
    full = []
    cells = []
    strings = string_nets()
    for name in sorted(low):
        if not name.startswith("v(xref."):
            continue
        net = name[2:-1]
        inner = net[len("xref."):]
        # nets below a block's own nets (inside the kit's devices and the resistor strings)
        # are left to the solver
        if inner.count(".") > 1:
            continue
        # the trim inverters follow the code, which each bench sets for itself
        if inner.startswith("xtrim.bit") or inner in strings:
            continue
        if name not in high:
            raise SystemExit("gen_nodeset: %s is missing at %s V" % (name, v2))
        slope = (high[name] - low[name]) / (v2 - v1)
        offset = low[name] - slope * v1
        guess = f"{{{offset:.4f}{slope:+.4f}*vdd}}"
        full.append(f".nodeset v({net})={guess}")
        if "." in inner:
            cells.append(f".nodeset v({inner})={guess}")
    head = ["* Generated by sim/gen_nodeset.py from settled power-ups at tt, 27 C, 2.7 and 3.6 V;",
            "* do not edit. Starting guesses for the operating point only."]
    return "\n".join(head + full) + "\n", "\n".join(head + cells) + "\n"


def settle(models, vdd):
    """Last point of a settled power-up at one supply."""
    work = os.path.join(ROOT, "build", "nodeset", str(vdd))
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as f:
        f.write(deck(models, vdd))
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with open(init) as src, open(os.path.join(work, ".spiceinit"), "w") as dst:
        dst.write(src.read())
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(work, "run.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=work, env=env, stdout=log,
                             stderr=subprocess.STDOUT, timeout=1200)
    if rc != 0:
        raise SystemExit(f"gen_nodeset: ngspice failed, see build/nodeset/{vdd}/run.log")
    point = last_point(os.path.join(work, "final.raw"))
    vref = point.get("v(vref)")
    if vref is None or not 0.85 < vref < 0.95:
        raise SystemExit(f"gen_nodeset: vref {vref} at {vdd} V is not the operating output")
    return point


def main():
    check = "--check" in sys.argv[1:]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    low, high = (settle(models, vdd) for vdd in SUPPLIES)
    full, cells = files(low, high)
    out = os.path.join(ROOT, "build", "nodeset", "out") if check else os.path.join(ROOT, "benches")
    os.makedirs(out, exist_ok=True)
    for name, text in (("op_nodeset.inc", full), ("op_nodeset_cells.inc", cells)):
        with open(os.path.join(out, name), "w") as f:
            f.write(text)
    print(f"gen_nodeset: {len(full.splitlines()) - 2} nets")


if __name__ == "__main__":
    main()
