"""Render a GDS cell to a PNG in the kit's layer colours."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# nwell, diffusion, tap, poly, li, met1 to met3, mcon, via1
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (67, 44), (68, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="puf_core")
    parser.add_argument("--width", type=int, default=520, help="pixels; the height follows the cell's shape")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"), help="area in um")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    cell = view.active_cellview().layout().cell(args.cell)
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    area = db.DBox(*args.window) if args.window else cell.dbbox().enlarged(1, 1)
    height = round(args.width * area.height() / area.width())
    view.zoom_box(area)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
