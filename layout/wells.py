#!/usr/bin/env python3
"""Isolated p-wells on a GDS: closed NWell ring over nBuLay on the supply, contacted p+ tap, substrate tie."""

import argparse
import sys

import klayout.db as db

from rules import TIE_DISTANCE, load

ACTIV, GATPOLY, CONT, NWELL, PSD, NBULAY = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (32, 0)
CONDUCTORS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
LABELS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (50, 25): (50, 0), (67, 25): (67, 0),
          (126, 25): (126, 0)}


class Connectivity:
    """Nets of the drawing, with the wells and the substrate as conductors."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        made = {}

        def layer(spec):
            if spec not in made:
                index = layout.find_layer(*spec)
                made[spec] = self.l2n.make_layer(layout.layer(*spec) if index is None else index, f"l{spec[0]}_{spec[1]}")
            return made[spec]

        activ, poly, psd = layer(ACTIV), layer(GATPOLY), layer(PSD)
        self.nwell, self.nbulay, self.cont = layer(NWELL), layer(NBULAY), layer(CONT)
        self.n_diffusion = (activ - psd) - poly
        self.p_diffusion = (activ & psd) - poly
        self.holes = (self.nbulay - self.nwell).merged()
        frame = db.Region(top.bbox().enlarged(round(5 / self.dbu)))
        self.substrate = frame - self.nwell - self.nbulay
        for region, name in ((self.n_diffusion, "n_diffusion"), (self.p_diffusion, "p_diffusion"),
                             (self.holes, "holes"), (self.substrate, "substrate")):
            self.l2n.register(region, name)

        # CONNECTIONS
        stack = [self.cont] + [layer(spec) for spec in CONDUCTORS]
        for conductor in [self.nwell, self.n_diffusion, self.p_diffusion, self.holes, self.substrate, poly] + stack:
            self.l2n.connect(conductor)
        self.l2n.connect(self.nwell, self.n_diffusion)
        self.l2n.connect(self.holes, self.p_diffusion)
        self.l2n.connect(self.substrate, self.p_diffusion)
        for diffusion in (self.n_diffusion, self.p_diffusion, poly):
            self.l2n.connect(diffusion, self.cont)
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        for label, metal in LABELS.items():
            index = layout.find_layer(*label)
            if index is not None:
                self.l2n.connect(layer(metal), self.l2n.make_text_layer(index, f"t{label[0]}"))
        self.l2n.extract_netlist()

    def net(self, region, x, y):
        return self.l2n.probe_net(region, db.Point(x, y))

    def has(self, net, region):
        return net is not None and not self.l2n.shapes_of_net(net, region, True).is_empty()

    @staticmethod
    def name(net):
        return (net.name or "").lower() if net is not None else ""


def check(path, supply="vdd", ground="vss"):
    layout, top = load(path, "wells")
    drawing = Connectivity(layout, top)
    dbu = drawing.dbu
    failures = []
    holes = list(drawing.holes.each())
    if not holes:
        failures.append("no isolated p-well (nBuLay with an NWell ring around a hole)")

    # every region outside NWell that reaches into nBuLay must lie within it, or the ring has a gap
    frame = db.Region(top.bbox().enlarged(round(5 / dbu)))
    for piece in (frame - drawing.nwell).each():
        inside = db.Region(piece) & drawing.nbulay
        if not inside.is_empty() and not (db.Region(piece) - drawing.nbulay).is_empty():
            box = inside.bbox()
            failures.append(f"ring gap: the p-well at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) "
                            "reaches past its nBuLay")

    ties = []
    for tie in drawing.p_diffusion.each():
        centre = tie.bbox().center()
        if drawing.substrate.interacting(db.Region(tie)).is_empty():
            continue
        net = drawing.net(drawing.p_diffusion, centre.x, centre.y)
        if drawing.has(net, drawing.cont) and drawing.name(net) == ground:
            ties.append(tie)
    ties = db.Region(ties)

    for hole in holes:
        box = hole.bbox()
        where = f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f})"
        well = drawing.net(drawing.holes, box.center().x, box.center().y)
        if not (drawing.has(well, drawing.p_diffusion) and drawing.has(well, drawing.cont)):
            failures.append(f"p-well at {where}: no contacted p+ tap")
        ring = drawing.net(drawing.nwell, box.left - 10, box.center().y)
        if ring is None:
            failures.append(f"p-well at {where}: no NWell ring beside it")
        elif drawing.name(ring) != supply:
            failures.append(f"p-well at {where}: its ring is not tied to {supply} "
                            f"(net {drawing.name(ring) or 'unnamed'})")
        reach = db.Region(hole).sized(round(TIE_DISTANCE / dbu))
        if ties.interacting(reach).is_empty():
            failures.append(f"p-well at {where}: no contacted substrate tie on {ground} within {TIE_DISTANCE:g} um")
    return top.name, len(holes), failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--ground", default="vss")
    arguments = parser.parse_args()
    name, count, failures = check(arguments.gds, arguments.supply, arguments.ground)
    for failure in failures:
        print(failure)
    print(f"wells: {name}: {count} isolated p-wells, {len(failures)} faults")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
