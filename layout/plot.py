#!/usr/bin/env python3
import argparse

import klayout.db as db
import klayout.lay as lay

# layer, fill colour and dither pattern, drawn bottom first
STYLE = [
    ((65, 20), 0x00cc66, 0),   # diff
    ((65, 44), 0x996633, 0),   # tap
    ((66, 20), 0xff3333, 0),   # poly
    ((66, 13), 0x990000, 0),   # poly resistor body
    ((67, 13), 0xff9900, 0),   # li under the resistor marker
    ((68, 20), 0x3366ff, 5),   # met1
    ((68, 13), 0xffcc00, 9),   # met1 under the resistor marker
    ((69, 20), 0xcc33cc, 13),  # met2
    ((69, 13), 0x660066, 9),   # met2 under the resistor marker
    ((70, 20), 0x33cccc, 14),  # met3
    ((71, 20), 0x808080, 10),  # met4
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/idac_array.gds")
    parser.add_argument("--output", default="doc/array.png")
    parser.add_argument("--width", type=int, default=520)
    parser.add_argument("--height", type=int, default=1400)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="zoom to this window in um")
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    if arguments.box:
        view.zoom_box(db.DBox(*arguments.box))
    else:
        view.zoom_fit()
    view.save_image(arguments.output, arguments.width, arguments.height)


if __name__ == "__main__":
    main()
