#!/usr/bin/env python3
"""Draws wica_cdac, one side of the DAC, into build/gds/wica_cdac.gds."""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
from make_cdac import HALVES, TRIM_SIDE_UM, UNIT_SIDE_UM  # noqa: E402

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
LABEL = {METAL1: (8, 25), TOPMETAL1: (126, 25)}

# ARRAY GRID
COLUMNS, ROWS = 16, 8
PITCH = 5.3                # 5.0 um plates 0.3 um apart
PLATE_MARGIN = 0.6         # Metal5 around MIM
PLATE_GAP = 0.3
RING_CLEARANCE = 2.0       # extra space to the dummy ring, which is on vss
STRAP_WIDTH = 2.52         # TopMetal1 over a row of units, as wide as the kit draws a unit's
SPINE_WIDTH = 2.0
VIA = 0.19
TRACK_PITCH = 0.7
WIRE = 0.3

# Half names by column, point-symmetric about the centre; columns 6 to 9 hold the small halves.
# C6a and C6b share columns 0 and 3 (and their mirrors), so both have as many units on the edge.
OUTER_COLUMNS = [None, "6b", "5a", None, "6a", "5b"]
SHARED_COLUMNS = {
    0: ["6a"] * 4 + ["6b"] * 4,
    3: ["6b"] * 4 + ["6a"] * 4,
}
CENTRE_COLUMNS = {
    6: ["4a", "4a", "4a", "4a", "4b", "4b", "4b", "4b"],
    7: ["3a", "3a", "2a", "1a", "0a", "2b", "3b", "3b"],
    8: ["3b", "3b", "2b", "0b", "1b", "2a", "3a", "3a"],
    9: ["4b", "4b", "4b", "4b", "4a", "4a", "4a", "4a"],
}

# DRIVERS
FINGER_PITCH = 0.51
DRIVER_PITCH = 5.6
RAIL = 0.6


def placement():
    """Half name of every active site, keyed by (column, row)."""
    columns = OUTER_COLUMNS + [None] * 4 + OUTER_COLUMNS[::-1]
    mixed = dict(CENTRE_COLUMNS)
    for column, halves in SHARED_COLUMNS.items():
        mixed[column] = halves
        mixed[COLUMNS - 1 - column] = halves[::-1]
    sites = {}
    for column in range(COLUMNS):
        for row in range(ROWS):
            sites[column, row] = columns[column] or mixed[column][row]
    return sites


def site_x(column):
    return column * PITCH + (-RING_CLEARANCE if column < 0 else RING_CLEARANCE if column >= COLUMNS else 0)


def site_y(row):
    return row * PITCH + (-RING_CLEARANCE if row < 0 else RING_CLEARANCE if row >= ROWS else 0)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        number, datatype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))

    def vias(self, layer, x, y, count_x=1, count_y=1, space=0.22):
        step = VIA + space
        for i in range(count_x):
            for j in range(count_y):
                self.square(layer, x + (i - (count_x - 1) / 2) * step, y + (j - (count_y - 1) / 2) * step, VIA)

    def capacitor(self, x, y, side, plate=None):
        """A cap_cmim with its Vmim in one row along the middle, lower-left MIM corner at (x, y)."""
        self.box(MIM, x, y, x + side, y + side)
        self.box(METAL5, *(plate or (x - PLATE_MARGIN, y - PLATE_MARGIN, x + side + PLATE_MARGIN, y + side + PLATE_MARGIN)))
        middle = side / 2 - 0.21
        for vx in ((0.91, side - 1.33) if side >= 3.5 else (0.36, side - 0.78) if side >= 1.98 else (middle,)):
            self.box(VMIM, x + vx, y + middle, x + vx + 0.42, y + middle + 0.42)

    def ptap(self, x, y):
        """Substrate tie as ptap1 draws it, lower-left Activ corner at (x, y)."""
        self.box(ACTIV, x, y, x + 0.78, y + 0.78)
        self.box(PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)
        for cx in (0.14, 0.48):
            for cy in (0.14, 0.48):
                self.box(CONT, x + cx, y + cy, x + cx + 0.16, y + cy + 0.16)
        self.box(METAL1, x + 0.14, y + 0.09, x + 0.64, y + 0.69)

    def ntap(self, x, y):
        """Well tie, 1 um of Activ in NWell (the caller draws the well)."""
        self.box(ACTIV, x, y, x + 1.0, y + 1.0)
        for cx in (0.08, 0.42, 0.76):
            for cy in (0.08, 0.42, 0.76):
                self.box(CONT, x + cx, y + cy, x + cx + 0.16, y + cy + 0.16)
        self.box(METAL1, x + 0.08, y + 0.03, x + 0.92, y + 0.97)


def contacts(drawing, x, y0, y1):
    """A column of contacts on a source or drain strip, as the PCells space them."""
    count = max(1, int((y1 - y0 - 0.14 + 0.2) // 0.36))
    span = (count - 1) * 0.36 + 0.16
    start = (y0 + y1 - span) / 2
    for index in range(count):
        drawing.box(CONT, x, start + index * 0.36, x + 0.16, start + index * 0.36 + 0.16)


def driver(drawing, x0, levels, half, control, nmos_width, pmos_width, fingers):
    """Inverter with its gate pad on the left, NMOS below and PMOS above; returns the output x."""
    vss_top, nmos_top, pmos_bottom, vref_bottom = levels
    nmos_finger, pmos_finger = nmos_width / fingers, pmos_width / fingers
    nmos_bottom, pmos_top = nmos_top - nmos_finger, pmos_bottom + pmos_finger
    active = fingers * FINGER_PITCH + 0.3
    drawing.box(ACTIV, x0, nmos_bottom, x0 + active, nmos_top)
    drawing.box(ACTIV, x0, pmos_bottom, x0 + active, pmos_top)
    drawing.box(PSD, x0 - 0.18, pmos_bottom - 0.3, x0 + active + 0.18, pmos_top + 0.3)

    # gates and their bar
    bar = nmos_top + 0.3
    for finger in range(fingers):
        gx = x0 + 0.34 + finger * FINGER_PITCH
        drawing.box(GATPOLY, gx, nmos_bottom - 0.18, gx + 0.13, pmos_top + 0.18)
    drawing.box(GATPOLY, x0 - 0.74, bar, x0 + 0.34 + (fingers - 1) * FINGER_PITCH + 0.13, bar + 0.2)
    drawing.box(GATPOLY, x0 - 0.74, bar - 0.12, x0 - 0.3, bar + 0.32)
    drawing.box(CONT, x0 - 0.6, bar + 0.02, x0 - 0.44, bar + 0.18)
    drawing.box(METAL1, x0 - 0.7, bar - 0.08, x0 - 0.34, bar + 0.28)
    drawing.label(METAL1, f"ctl{control}", x0 - 0.52, bar + 0.1)

    # source and drain strips
    middle = (nmos_top + pmos_bottom) / 2
    drains = []
    for strip in range(fingers + 1):
        sx = x0 + 0.07 + strip * FINGER_PITCH
        contacts(drawing, sx, nmos_bottom, nmos_top)
        contacts(drawing, sx, pmos_bottom, pmos_top)
        if strip % 2:
            drawing.box(METAL1, sx, nmos_bottom, sx + 0.16, pmos_top)
            drawing.box(METAL1, sx - 0.065, middle - 0.145, sx + 0.225, middle + 0.145)
            drawing.vias(VIA1, sx + 0.08, middle)
            drains.append(sx + 0.08)
        else:
            drawing.box(METAL1, sx, vss_top - 0.1, sx + 0.16, nmos_top)
            drawing.box(METAL1, sx, pmos_bottom, sx + 0.16, vref_bottom + 0.1)

    # output on Metal2
    drawing.box(METAL2, drains[0] - 0.15, middle - 0.15, drains[-1] + 0.15, middle + 0.15)

    # ties
    drawing.ptap(x0 + active + 0.5, vss_top - RAIL - 0.09)
    drawing.ntap(x0 + active + 0.5, vref_bottom - 0.2)
    return drains[-1], middle


def draw(trim_side=TRIM_SIDE_UM):
    drawing = Drawing("wica_cdac")
    sites = placement()
    unit = UNIT_SIDE_UM

    # ACTIVE UNITS
    column_nets = {}
    for (column, row), half in sorted(sites.items()):
        x, y = site_x(column), site_y(row)
        if half == "0b":
            # A unit's plate, so the site shields like the others; a trim MIM keeps clear of the spine.
            plate = (x - PLATE_MARGIN, y - PLATE_MARGIN, x + unit + PLATE_MARGIN, y + unit + PLATE_MARGIN)
            if trim_side:
                drawing.capacitor(x + unit - trim_side, y + (unit - trim_side) / 2, trim_side, plate)
            else:
                drawing.box(METAL5, *plate)
        else:
            drawing.capacitor(x, y, unit)
        nets = column_nets.setdefault(column, [])
        if half not in nets:
            nets.append(half)

    # TOP PLATE
    # One TopMetal1 strap a row and a spine over the boundary of columns 7 and 8. The gaps that
    # TopMetal1 crosses are kept narrow, because Magic counts TopMetal1 there, and the MIM area
    # itself, as capacitance to the substrate, which is vss and so part of Cp. The straps run
    # past the end columns' plates as they cross every inner gap, so that the end units see as
    # much TopMetal1 over their plates as the others.
    left = site_x(0) - PLATE_MARGIN - PLATE_GAP / 2
    right = site_x(COLUMNS - 1) + unit + PLATE_MARGIN + PLATE_GAP / 2
    low, high = (unit - STRAP_WIDTH) / 2, (unit + STRAP_WIDTH) / 2
    for row in range(ROWS):
        drawing.box(TOPMETAL1, left, site_y(row) + low, right, site_y(row) + high)
    spine = (site_x(7) + unit + site_x(8)) / 2
    drawing.box(TOPMETAL1, spine - SPINE_WIDTH / 2, site_y(0) + low, spine + SPINE_WIDTH / 2, site_y(ROWS - 1) + high)
    drawing.label(TOPMETAL1, "top", spine, site_y(ROWS // 2) - PITCH / 2 + unit / 2)

    # DUMMY RING
    # Both plates of every dummy sit on vss, so the match drops them. Their TopMetal1 keeps to
    # the ring's outer side to stay away from the top plate.
    ring_left, ring_right = site_x(-1), site_x(COLUMNS)
    ring_bottom, ring_top = site_y(-1), site_y(ROWS)
    outer = gdstk.rectangle((ring_left - PLATE_MARGIN, ring_bottom - PLATE_MARGIN),
                            (ring_right + unit + PLATE_MARGIN, ring_top + unit + PLATE_MARGIN))
    clear = PLATE_MARGIN + PLATE_GAP + RING_CLEARANCE
    inner = gdstk.rectangle((site_x(0) - clear, site_y(0) - clear),
                            (site_x(COLUMNS - 1) + unit + clear, site_y(ROWS - 1) + unit + clear))
    for polygon in gdstk.boolean(outer, inner, "not", layer=METAL5[0], datatype=METAL5[1]):
        drawing.cell.add(polygon)
    low, high = 0.91, unit - 0.91 - 0.42
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            if 0 <= column < COLUMNS and 0 <= row < ROWS:
                continue
            corners = set()
            for vx in (low, high):
                for vy in (low, high):
                    if (column == -1 and vx == low) or (column == COLUMNS and vx == high) \
                            or (row == -1 and vy == low) or (row == ROWS and vy == high):
                        corners.add((vx, vy))
            x, y = site_x(column), site_y(row)
            drawing.box(MIM, x, y, x + unit, y + unit)
            for vx, vy in corners:
                drawing.box(VMIM, x + vx, y + vy, x + vx + 0.42, y + vy + 0.42)
    strap_low, strap_high = (0.11, 1.75), (unit - 1.75, unit - 0.11)
    drawing.box(TOPMETAL1, ring_left + strap_low[0], ring_bottom + strap_low[0], ring_right + strap_high[1], ring_bottom + strap_low[1])
    drawing.box(TOPMETAL1, ring_left + strap_low[0], ring_top + strap_high[0], ring_right + strap_high[1], ring_top + strap_high[1])
    drawing.box(TOPMETAL1, ring_left + strap_low[0], ring_bottom + strap_low[0], ring_left + strap_low[1], ring_top + strap_high[1])
    drawing.box(TOPMETAL1, ring_right + strap_high[0], ring_bottom + strap_low[0], ring_right + strap_high[1], ring_top + strap_high[1])
    for column in range(-1, COLUMNS):
        gap = (site_x(column) + unit + site_x(column + 1)) / 2
        drawing.square(TOPVIA1, gap, ring_bottom + sum(strap_low) / 2, 0.42)
        drawing.square(TOPVIA1, gap, ring_top + sum(strap_high) / 2, 0.42)

    # BOTTOM-PLATE LINES ON METAL4 UNDER EACH COLUMN
    names = [half for half, *_ in HALVES] + ["0b"]
    track_y = {name: ring_bottom - PLATE_MARGIN - 1.2 - index * TRACK_PITCH for index, name in enumerate(names)}
    track_ends = {name: [] for name in names}
    for column, nets in column_nets.items():
        for index, half in enumerate(nets):
            lx = site_x(column) - 0.4 + index * TRACK_PITCH + WIRE / 2
            rows = [row for row in range(ROWS) if sites[column, row] == half]
            drawing.box(METAL4, lx - WIRE / 2, track_y[half] - 0.35, lx + WIRE / 2, site_y(max(rows)) + unit / 2 + 0.35)
            for row in rows:
                drawing.vias(VIA4, lx, site_y(row) + unit / 2, count_y=2)
            drawing.vias(VIA3, lx, track_y[half])
            track_ends[half].append(lx)

    # DRIVER ROW
    last_track = min(track_y.values())
    vref_bottom = last_track - 1.6
    pmos_bottom = vref_bottom - 0.5 - max(p / f for _, _, _, p, f in HALVES)
    nmos_top = pmos_bottom - 0.95
    vss_top = nmos_top - max(n / f for _, _, n, _, f in HALVES) - 0.6
    levels = (vss_top, nmos_top, pmos_bottom, vref_bottom)
    drivers = list(HALVES) + [("0b", 1, 0.3, 0.5, 1)]
    row_width = len(drivers) * DRIVER_PITCH
    centre = (site_x(0) + site_x(COLUMNS - 1) + unit) / 2
    start = centre - row_width / 2 + 1.0
    for index, (half, units, nmos_width, pmos_width, fingers) in enumerate(drivers):
        control = 13 - index
        out_x, out_y = driver(drawing, start + index * DRIVER_PITCH, levels, half, control, nmos_width, pmos_width, fingers)
        drawing.box(METAL2, out_x - WIRE / 2, out_y - 0.15, out_x + WIRE / 2, track_y[half] + 0.35)
        drawing.vias(VIA2, out_x, track_y[half])
        track_ends[half].append(out_x)
    for half, xs in track_ends.items():
        drawing.box(METAL3, min(xs) - 0.35, track_y[half] - WIRE / 2, max(xs) + 0.35, track_y[half] + WIRE / 2)

    # RAILS, N-WELL AND THE VSS FEED FROM THE DUMMY RING
    rail_left = ring_left - PLATE_MARGIN
    rail_right = ring_right + unit + PLATE_MARGIN
    drawing.box(METAL1, rail_left, vss_top - RAIL, rail_right, vss_top)
    drawing.box(METAL1, rail_left + 3, vref_bottom, rail_right - 3, vref_bottom + RAIL)
    drawing.box(NWELL, start - 1.5, nmos_top + 0.6, start + row_width, vref_bottom + RAIL + 0.7)
    drawing.label(METAL1, "vss", rail_left + 0.5, vss_top - RAIL / 2)
    drawing.label(METAL1, "vref", rail_left + 3.5, vref_bottom + RAIL / 2)
    for feed in (rail_left + 0.5, rail_right - 0.5):
        drawing.box(METAL4, feed - 0.5, vss_top - RAIL, feed + 0.5, ring_bottom + 1.0)
        drawing.vias(VIA4, feed, ring_bottom, count_y=3)
        drawing.box(METAL3, feed - 0.5, vss_top - RAIL, feed + 0.5, vss_top)
        drawing.box(METAL2, feed - 0.5, vss_top - RAIL, feed + 0.5, vss_top)
        for layer in (VIA3, VIA2, VIA1):
            drawing.vias(layer, feed, vss_top - RAIL / 2, count_x=2)
    return drawing.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/wica_cdac.gds")
    arguments = parser.parse_args()
    library = gdstk.Library("wica", unit=1e-6, precision=1e-9)
    library.add(draw())
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)


if __name__ == "__main__":
    main()
