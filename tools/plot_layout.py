"""Render a GDS cell to a PNG with the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# drawn layers only, so that markers and texts do not hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (36, 0), (49, 0),
         (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (128, 0), (133, 0), (134, 0), (33, 0)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="default: the top cell")
    parser.add_argument("--height", type=int, default=1000, help="pixels; the width follows the cell's aspect")
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        sys.exit(f"plot_layout: no file {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None or cell.bbox().empty():
        sys.exit(f"plot_layout: {args.gds} has no cell {args.cell or ''} with shapes")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.active_cellview().cell = cell
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        node.dither_pattern = 5
    view.max_hier()
    view.zoom_box(cell.dbbox().enlarged(1.0, 1.0))
    box = cell.dbbox().enlarged(1.0, 1.0)
    view.save_image(args.png, round(args.height * box.width() / box.height()), args.height)
    print(f"plot_layout: wrote {args.png}, {cell.name} of {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
