#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing, measured on a GDS."""

import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0

# layer: (width above which a line is wide, run above which the space applies, space)
WIDE_SPACING = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}


def load(path, script="rules"):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"{script}: can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{script}: {path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, dbu, points=256):
    """A polygon inside the circle of this radius, no more than a few nm short of it."""
    return db.Polygon([db.Point(round(radius / dbu * math.cos(2 * math.pi * k / points)),
                                round(radius / dbu * math.sin(2 * math.pi * k / points))) for k in range(points)])


def untied_n_plus(layout, top):
    """Parts of N+ Activ in the substrate farther than TIE_DISTANCE from every substrate tie."""
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if ties.is_empty():
        return n_plus
    reach = ties.minkowski_sum(circle(TIE_DISTANCE, layout.dbu)).merged()
    return n_plus - reach


def opening(metal, width, dbu):
    """The parts of metal wider than width."""
    half = round(width / dbu / 2) + 1
    return metal.sized(-half).sized(half) & metal


def spacing_errors(layout, top, name, width, run, space):
    """Edge pairs closer than space between a part wider than width and another shape, over more than run."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[name])
    errors = db.EdgePairs()
    for polygon in metal.each():
        own = db.Region(polygon)
        wide = opening(own, width, dbu)
        if wide.is_empty():
            continue
        near = metal.interacting(own.sized(round(space / dbu) + 1)) - own
        if near.is_empty():
            continue
        errors += wide.separation_check(near, round(space / dbu), False, db.Region.Euclidian, None,
                                        round(run / dbu) + 1, None)
    return errors


def check(path):
    layout, top = load(path)
    dbu = layout.dbu
    failures = []
    untied = untied_n_plus(layout, top)
    for polygon in untied.each():
        box = polygon.bbox()
        failures.append(f"LU.b: N+ at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) is over {TIE_DISTANCE:g} um from a substrate tie")
    for name, tiers in WIDE_SPACING.items():
        for width, run, space in tiers:
            for pair in spacing_errors(layout, top, name, width, run, space).each():
                box = pair.bbox()
                failures.append(f"{name}: {pair.distance() * dbu:.3f} um beside a line over {width:g} um wide "
                                f"at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}), needs {space:g} um")
    return top.name, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    arguments = parser.parse_args()
    name, failures = check(arguments.gds)
    for failure in failures:
        print(failure)
    print(f"rules: {name}: {len(failures)} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
