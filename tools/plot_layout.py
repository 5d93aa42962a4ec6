import sys

import klayout.db as db
import klayout.lay as lay


# first metal under the routing layers, by the kit's GDS numbers
LAYERS = [
    ("19/0", 0xb0b0b0),
    ("20/0", 0x3060d0),
    ("30/0", 0x30a050),
    ("40/0", 0xe08020),
    ("50/0", 0xc03040),
    ("60/0", 0x8040b0),
    ("70/0", 0x806030),
]


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: plot_layout.py GDS PNG WIDTH")
    gds, png, width = arguments

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as problem:
        sys.exit(f"error: cannot read {gds}: {problem}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"error: {gds} has {len(tops)} top cells, not one")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = tops[0]
    view.clear_layers()
    for source, color in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source + "@1"
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)

    # every level, so the cells' own first metal shows under the routing
    view.max_hier()
    view.zoom_fit()

    box = tops[0].dbbox()
    height = round(int(width) * box.height() / box.width())
    view.save_image(png, int(width), height)
    print(f"{png}: {tops[0].name}, {box.width():.2f} by {box.height():.2f} um, cellview {index}")


if __name__ == "__main__":
    main(sys.argv[1:])
