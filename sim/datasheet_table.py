#!/usr/bin/env python3
"""Types out the datasheet's table of rows from a signoff run's values.csv and the configuration.

    python3 sim/datasheet_table.py [VALUES.csv ...]

Each row gives its limit, the range at each corner, the margin of the worst value to its limit
and the netlist that made it. A row found in a later file replaces that row of the earlier ones,
for a bench run again after the full run. The default is build/signoff/bgr/spec/values.csv. The
output is pasted into doc/datasheet.md as it stands.
"""
import csv
import os
import sys
import tomllib
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
NETLISTS = {"model": "model against the whole reference"}


def rows():
    """The [[spec]] rows of signoff/bgr.toml and its locked include, in file order."""
    found = []
    for name in ("bgr.limits.toml", "bgr.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as source:
            found += tomllib.load(source).get("spec", [])
    return found


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def main():
    paths = sys.argv[1:] or [os.path.join(ROOT, "build/signoff/bgr/spec/values.csv")]
    values = {}
    for path in paths:
        if not os.path.isfile(path):
            sys.exit(f"datasheet_table: no file {path}")
        found = defaultdict(lambda: defaultdict(list))
        with open(path) as source:
            for record in csv.DictReader(source):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    sys.exit(f"datasheet_table: {path}: '{record.get('value')}' of {record.get('row')} is not a number")
                found[record["row"]][record["where"].split()[0]].append(value)
        values.update(found)

    print("| Row | Limit | tt | ss_cold | ff_hot | Margin | Netlist |")
    print("|---|---|---|---|---|---|---|")
    for spec in rows():
        name, unit = spec["name"], spec.get("unit", "")
        low, high = spec.get("min"), spec.get("max")
        limit = " to ".join(number(v) for v in (low, high) if v is not None)
        if low is None and high is None:
            limit = "reported"
        else:
            limit = f"at least {limit}" if high is None else f"at most {limit}" if low is None else limit
            limit = f"{limit} {unit}".strip()
        if spec.get("samples"):
            limit += f", {spec['samples']} samples"
        if spec.get("stretch"):
            limit += " (stretch)"
        measured = values.get(name)
        if not measured:
            print(f"| `{name}` | {limit} | | | | not measured | |")
            continue
        cells = []
        for corner in CORNERS:
            got = measured.get(corner)
            cells.append("" if not got else number(got[0]) if len(got) == 1 else
                         f"{number(min(got))} to {number(max(got))}")
        every = [v for got in measured.values() for v in got]
        margins = []
        if low is not None:
            margins.append(min(every) - low)
        if high is not None:
            margins.append(high - max(every))
        margin = f"{number(min(margins))} {unit}".strip() if margins else ""
        if margins and min(margins) < 0:
            margin += " (missed)"
        print(f"| `{name}` | {limit} | " + " | ".join(cells) +
              f" | {margin} | {NETLISTS.get(name, 'whole reference')} |")


if __name__ == "__main__":
    main()
