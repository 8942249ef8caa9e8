#!/usr/bin/env python3
"""Renders build/gds/wica_cdac.gds to doc/wica_cdac_layout.png with KLayout."""

import argparse

import klayout.lay as lay

# layer, fill colour, dither pattern
LAYERS = [
    ((31, 0), 0xc0c0ff, 1), ((1, 0), 0x40c040, 0), ((5, 0), 0xff4040, 0), ((8, 0), 0x4060ff, 1),
    ((10, 0), 0x80a0ff, 2), ((30, 0), 0xc080ff, 2), ((50, 0), 0xff80c0, 3), ((67, 0), 0xd0b060, 1),
    ((36, 0), 0x806020, 2), ((126, 0), 0xff9900, 5),
]


def render(gds, out, layers, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, dither in layers:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/wica_cdac.gds")
    parser.add_argument("--out", default="doc/wica_cdac_layout.png")
    arguments = parser.parse_args()
    render(arguments.gds, arguments.out, LAYERS, 900, 740)


if __name__ == "__main__":
    main()
