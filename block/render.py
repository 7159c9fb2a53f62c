#!/usr/bin/env python3
"""PNG of a routed block's GDS, drawn with KLayout's layer properties."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="KLayout layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()

    # the top cell's outline sets the picture's proportions
    layout = view.active_cellview().layout()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        print(f"render: {args.gds} holds no shapes", file=sys.stderr)
        return 1
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"render: {args.png}, {args.width} x {height} pixels, {layout.top_cell().name} {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
