import math
import os
import sys

import klayout.db as db

REACH_UM = 20.0
ZONE_SIDES = 64
SHOWN = 20  # leftover boxes printed

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


# Exit 2 when the layout can't be judged, apart from 1 for a layout that fails.
def stop(message):
    print(f"LU.b error: {message}")
    sys.exit(2)


# READ
if len(sys.argv) != 2:
    stop("usage: $PYTHON_EXE layout/check_lub.py CELL.gds")
path = sys.argv[1]
if not os.path.isfile(path):
    stop(f"no file {path}")
layout = db.Layout()
try:
    layout.read(path)
except Exception as error:
    stop(f"can't read {path}: {error}")

tops = layout.top_cells()
if len(tops) != 1:
    stop(f"{path} has {len(tops)} top cells, expected one")
top = tops[0]
if top.bbox().empty():
    stop(f"top cell {top.name} in {path} is empty")


def flat(layer_datatype):
    index = layout.find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# DERIVATIONS
# Layers and derivations (nactiv, pactiv, pwell, ptap) are those of the kit's KLayout DRC deck, whose
# latch-up table 7.2 states "Rule LU.b : Max. space from any portion of N+Activ inside PWell to an
# pSD-PWell tie is 20.00 um" but flags only N+ areas that do not touch the zone around the ties
# (nact_fet.not_interacting). Here every part of N+ outside the zone is reported instead.
activ = flat(ACTIV)
psd = flat(PSD)
nwell = flat(NWELL)
digisub = flat(DIGISUB)
digisub_gap = digisub - digisub.sized(-1)  # one database unit, 1 nm in the kit
pwell = db.Region(top.bbox()) - flat(PWELL_BLOCK) - nwell - digisub_gap
nactiv = activ - (psd + flat(NSD_BLOCK))
ptap = (activ & psd) & pwell

# N+ under PWell:block counts too, unlike the deck's nact_fet, because the rule names every N+ outside an NWell.
nplus = nactiv - nwell

# ZONE
# The zone is the ties grown by a polygon inscribed in the 20 um circle, with corners on the axes
# and rounded inwards, so it is at most 25 nm short of the rule and never beyond it.
radius = REACH_UM / layout.dbu
corners = []
for step in range(ZONE_SIDES):
    angle = 2 * math.pi * step / ZONE_SIDES
    corners.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
zone = ptap.minkowski_sum(db.Polygon(corners)).merged()

# JUDGE
far = (nplus - zone).merged()
areas = nplus.count()
ties = ptap.count()
if far.is_empty():
    print(f"LU.b pass: {top.name}, N+ areas {areas}, substrate ties {ties}, every part within {REACH_UM:g} um")
    sys.exit(0)

print(f"LU.b fail: {top.name}, N+ areas {areas}, substrate ties {ties}, parts beyond {REACH_UM:g} um {far.count()}")
for polygon in list(far.each())[:SHOWN]:
    box = polygon.bbox().to_dtype(layout.dbu)
    print(f"  beyond ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
if far.count() > SHOWN:
    print(f"  and {far.count() - SHOWN} more")
sys.exit(1)
