"""Draws the routed logic from the flow's final GDS into a PNG."""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="the kit's .lyp layer properties")
    parser.add_argument("--top", help="the cell to draw, when the GDS has several top cells")
    parser.add_argument("--width", type=int, default=500)
    parser.add_argument("--show", default="30/0,40/0,50/0,60/0",
                        help="layer/datatype pairs to draw; the rest are hidden")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"flowpng: no GDS at {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    cellview = view.active_cellview()
    if args.top:
        cellview.cell_name = args.top
    elif len(cellview.layout().top_cells()) != 1:
        sys.exit(f"flowpng: {args.gds} has several top cells; name one with --top")
    view.load_layer_props(args.layers)

    # M3 to M6 only, because the cells and the M1 and M2 rails cover the routing
    shown = set(args.show.split(","))
    drawn = 0
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        source = f"{properties.source_layer}/{properties.source_datatype}"
        properties.visible = source in shown
        drawn += properties.visible
        view.set_layer_properties(layer, properties)
        layer.next()
    if drawn == 0:
        sys.exit(f"flowpng: none of the layers {args.show} is in {args.layers}")
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = cellview.cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view.save_image(args.png, args.width, height)
    print(f"flowpng: {args.png} ({os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
