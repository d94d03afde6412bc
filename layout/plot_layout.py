"""PNG of a drawn cell with the PDK's layer colours, for the documents."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell", default=None)
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"plot_layout: no layout at {args.gds}")
    layers = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"plot_layout: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
    view.select_cell(cell.cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"plot_layout: {cell.name} is empty")
    height = int(args.pixels * box.height() / box.width())
    view.save_image(str(args.png), args.pixels, max(height, 100))
    print(f"{args.png}: {cell.name} {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
