# ============================================================================
# layout_picture.py : PNG of a GDS cell with the kit's layer colours
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Keep-out, fill and marker layers drawn over the spiral
HIDDEN = {(46, 21), (46, 0), (28, 0), (27, 0), (1, 23), (5, 23), (8, 23), (10, 23),
          (30, 23), (50, 23), (67, 23), (126, 23), (134, 23), (148, 0), (27, 2), (27, 25),
          (63, 0), (235, 0)}


def picture(gds, png, width, cell_name=None):
    if not gds.is_file():
        sys.exit(f"layout_picture.py: {gds}: no such GDS")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    properties = kit / LAYER_PROPERTIES
    if not properties.is_file():
        sys.exit(f"layout_picture.py: {properties}: no layer properties")

    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        sys.exit(f"layout_picture.py: {gds}: {error}")
    layout = view.cellview(index).layout()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            sys.exit(f"layout_picture.py: {gds} has no cell {cell_name}")
        view.select_cell(cell.cell_index(), index)
    view.load_layer_props(str(properties))
    view.max_hier()

    # hide fill and keep-out markers
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)
    print(f"picture: {png} ({width} x {height} px)")


def main(argv):
    parser = argparse.ArgumentParser(prog="layout_picture.py",
                                     description="Write a PNG of a GDS cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--cell", help="cell to show (default: the top cell)")
    args = parser.parse_args(argv[1:])
    picture(args.gds, args.png, args.width, args.cell)


if __name__ == "__main__":
    main(sys.argv)
