#!/usr/bin/env python3
"""Renders the routed controller (6_final.gds of the flow) to doc/wica_ctrl_layout.png with KLayout."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from plot_layout import render  # noqa: E402

# layer, fill colour, dither pattern
LAYERS = [
    ((1, 0), 0x40c040, 0), ((5, 0), 0xff4040, 0), ((8, 0), 0x4060ff, 1), ((10, 0), 0x80a0ff, 2),
    ((30, 0), 0xc080ff, 2), ((50, 0), 0xff80c0, 3), ((67, 0), 0xd0b060, 1), ((126, 0), 0xff9900, 5),
    ((134, 0), 0x909090, 5),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/flow/results/ihp-sg13g2/wica_ctrl/base/6_final.gds")
    parser.add_argument("--out", default="doc/wica_ctrl_layout.png")
    arguments = parser.parse_args()
    layout = db.Layout()
    layout.read(arguments.gds)
    if layout.top_cell() is None:
        raise SystemExit(f"{arguments.gds} holds no cell")
    render(arguments.gds, arguments.out, LAYERS, 800, 800)


if __name__ == "__main__":
    main()
