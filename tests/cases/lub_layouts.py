import pathlib
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(folder / f"{name}.gds"))


def nplus(*box):
    return [(ACTIV, box)]


def tie(*box):
    return [(ACTIV, box), (PSD, box)]


def ring(side):
    return tie(0, 0, side, 2) + tie(0, side - 2, side, side) + tie(0, 2, 2, side - 2) + tie(side - 2, 2, side, side - 2)


def nwell(*box):
    return [(NWELL, box)]


# CASES
# Each name maps to the verdict that layout/check_lub.py must give and the shapes, in um. Activ with
# pSD is a substrate tie and Activ alone is N+, as the kit's deck derives them.
CASES = {
    # 60 um stripe with a tie every 20 um beside it
    "stripe_ties": ("pass", nplus(0, 0, 60, 2) + tie(0, 3, 2, 5) + tie(20, 3, 22, 5)
                    + tie(40, 3, 42, 5) + tie(58, 3, 60, 5)),
    # same stripe, one tie at its left end: it touches the zone, so the kit's deck passes it
    "stripe_one_tie": ("fail", nplus(0, 0, 60, 2) + tie(-3, 0, -1, 2)),

    # far end 19.5 um and 20.5 um from the tie
    "reach_19u5": ("pass", nplus(0, 0, 18.5, 2) + tie(-2, 0, -1, 2)),
    "reach_20u5": ("fail", nplus(0, 0, 19.5, 2) + tie(-2, 0, -1, 2)),

    # far corner 18.4 um and 21.2 um from the tie's corner on the diagonal, both within 20 um along each axis
    "diagonal_18u4": ("pass", tie(0, 0, 2, 2) + nplus(13, 13, 15, 15)),
    "diagonal_21u2": ("fail", tie(0, 0, 2, 2) + nplus(15, 15, 17, 17)),

    # an N+ tap in NWell 43 um from the tie is not judged
    "ntap_in_nwell": ("pass", nplus(0, 0, 4, 2) + tie(5, 0, 7, 2) + nwell(48, -2, 56, 4) + nplus(50, 0, 54, 2)),
    # P+ inside NWell is no substrate tie
    "pplus_in_nwell": ("fail", nplus(0, 0, 4, 2) + nwell(4, -2, 10, 4) + tie(6, 0, 8, 2)),

    # N+ at the centre of a 2 um guard ring, 18 um and 28 um from its inner edge
    "ring_40": ("pass", ring(40) + nplus(19, 19, 21, 21)),
    "ring_60": ("fail", ring(60) + nplus(29, 29, 31, 31)),

    "no_tie": ("fail", nplus(0, 0, 4, 2)),
}


# The driver reads "NAME VERDICT" lines from stdout, one a case.
def main():
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, (verdict, shapes) in CASES.items():
        write(folder, name, shapes)
        print(name, verdict)

    # a GDS without any cell, a file that is no GDS, a path with no file
    db.Layout().write(str(folder / "no_top.gds"))
    print("no_top error")
    (folder / "garbled.gds").write_text("not a GDS stream\n")
    print("garbled error")
    print("missing error")


main()
