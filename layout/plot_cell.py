# Renders build/layout/CELL.gds to doc/CELL.png, a generated file: rerun this script, never edit the picture.

import argparse
import glob
import os
import sys

import klayout.lay as lay

WIDTH = 800


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--png", help="default doc/CELL.png")
    arguments = parser.parse_args()
    gds = arguments.gds or f"build/layout/{arguments.cell}.gds"
    png = arguments.png or f"doc/{arguments.cell}.png"
    if not os.path.isfile(gds):
        sys.exit(f"plot_cell: no file {gds}")

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        view.load_layout(gds, True)
    except Exception as error:
        sys.exit(f"plot_cell: can't read {gds}: {error}")
    layout = view.active_cellview().layout()
    tops = [cell for cell in layout.top_cells() if cell.name == arguments.cell] or layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        sys.exit(f"plot_cell: no single drawn top cell in {gds}")
    view.active_cellview().cell = tops[0]

    # COLOURS
    sheets = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/*.lyp")))
    if sheets:
        view.load_layer_props(sheets[0])
    else:
        print("plot_cell: no layer properties in the kit, default colours")
    view.max_hier()
    view.zoom_fit()

    # PICTURE
    box = tops[0].dbbox()
    frame = box.enlarged(max(box.width(), box.height()) / 50)
    height = max(100, min(4 * WIDTH, round(WIDTH * frame.height() / frame.width())))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, frame, False)
    print(f"plot_cell: {gds} ({box.width():.1f} x {box.height():.1f} um) to {png} ({WIDTH} x {height})")


main()
