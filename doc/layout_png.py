"""Writes doc/sos_layout.png from the GDS that layout/sos.tcl writes, in the kit's layer colours."""

import argparse

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="the kit's KLayout layer properties (.lyp)")
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box)
    view.save_image(args.png, round(args.height * box.width() / box.height()), args.height)


if __name__ == "__main__":
    main()
