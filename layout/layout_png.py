#------------------------------------------------------------------------------
# layout_png.py    Picture of a drawn cell for the documents
#------------------------------------------------------------------------------
import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour and stipple (KLayout's index), drawn bottom up
LAYERS = [
    ((64, 20), 0xB0B0B0, 1, "nwell"),
    ((65, 20), 0x20A020, 0, "diff"),
    ((65, 44), 0x80D080, 0, "tap"),
    ((66, 20), 0xD02020, 0, "poly"),
    ((67, 20), 0x8040C0, 5, "li1"),
    ((68, 20), 0x2060FF, 5, "met1"),
    ((69, 20), 0xE040E0, 9, "met2"),
    ((70, 20), 0x00B0B0, 9, "met3"),
    ((71, 20), 0xE0A000, 13, "met4"),
    ((89, 44), 0xC02060, 9, "capm"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="area to draw in um, the whole cell if left out")
    options = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(options.gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, stipple, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    top = layout.top_cell()
    box = top.dbbox()
    if options.window:
        box = db.DBox(*options.window)
    view.zoom_box(box.enlarged(0.5, 0.5))
    height = round(options.width * box.height() / box.width())
    view.save_image(options.png, options.width, height)


if __name__ == "__main__":
    main()
