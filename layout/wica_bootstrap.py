#!/usr/bin/env python3
"""Draws wica_bootstrap, the sampling switch, into build/gds/wica_bootstrap.gds."""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wica_cdac import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL, PSD,  # noqa: E402
                       TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, VMIM, Drawing)

NBULAY = (32, 0)
LABELS = {METAL1: (8, 25), METAL3: (30, 25)}

# DEVICE GRID
FINGER_PITCH = 0.51
GATE = 0.13
PAD = 0.29                # Metal1 under a Via1
COLUMN = 0.26             # Metal2 from a terminal to its track
TRACK = 0.3               # Metal3 track
TRACK_PITCH = 0.9
DEVICE_GAP = 0.9

# ISOLATED P-WELL
RING = 1.05               # NWell ring
RING_TAP = 0.24           # n+ tap inset from both ring edges
HOLE_MARGIN = 0.8         # Activ to the hole's edge
HOLE_BOTTOM = 1.2         # room for the gate pads below the devices
BURIED_GROWTH = 0.65      # nBuLay past the hole, under the ring

# BOOT CAPACITOR
CAP_SIDE = 16.0

# name, type, finger width, fingers, strip nets left to right, gate net
GROUPS = {
    "substrate": [
        ("XMinvn", "n", 1.0, 1, ["sample_b", "vss"], "sample"),
        ("XMground", "n", 2.0, 1, ["cbot", "vss"], "sample_b"),
        ("XMassist", "n", 1.0, 1, ["cbot", "vin"], "sample"),
        ("XMkick", "n", 1.0, 1, ["pgate", "cbot"], "sample"),
        ("XMoff", "n", 2.0, 1, ["mid", "vss"], "sample_b"),
    ],
    "cbot": [
        ("XMupper", "n", 2.0, 2, ["upper", "gate", "upper"], "ctop"),
        ("XMfollow", "n", 1.0, 1, ["pgate", "cbot"], "gate"),
        ("XMbottom", "n", 2.0, 1, ["cbot", "vin"], "gate"),
        ("XMswitch", "n", 4.0, 2, ["vin", "vout", "vin"], "gate"),
    ],
    "mid": [
        ("XMcascode", "n", 2.0, 2, ["mid", "upper", "mid"], "vdd"),
    ],
    "vdd": [
        ("XMinvp", "p", 2.0, 1, ["sample_b", "vdd"], "sample"),
        ("XMrelease", "p", 1.0, 1, ["pgate", "vdd"], "sample"),
        ("XMpre", "p", 0.5, 1, ["mid", "vdd"], "sample_b"),
    ],
    "ctop": [
        ("XMcharge", "p", 2.0, 1, ["vdd", "ctop"], "gate"),
        ("XMtop", "p", 1.0, 1, ["gate", "ctop"], "pgate"),
    ],
}
TOP_NETS = ["upper", "gate", "ctop", "pgate", "vin", "cbot", "mid", "vss", "vdd", "sample_b"]
BOTTOM_NETS = ["gate", "ctop", "pgate", "sample_b", "sample", "vdd"]


class Switch(Drawing):
    def __init__(self):
        super().__init__("wica_bootstrap")
        self.up = []        # (x, y, net): a terminal's Via1, joined to its net's track above
        self.down = []      # the same for the track below

    def label(self, layer, text, x, y):
        number, datatype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, *(round(value * 200) / 200 for value in (x0, y0, x1, y1)))

    def via1(self, x, y):
        self.box(METAL1, x - PAD / 2, y - 0.2, x + PAD / 2, y + 0.2)
        self.square(VIA1, x, y, 0.19)

    def contact_column(self, x, y0, y1):
        """Contacts down a strip of Activ, centred on x, with their Metal1."""
        count = max(1, int((y1 - y0 - 0.14 + 0.2) // 0.36))
        span = (count - 1) * 0.36 + 0.16
        start = (y0 + y1 - span) / 2
        for index in range(count):
            self.box(CONT, x - 0.08, start + index * 0.36, x + 0.08, start + index * 0.36 + 0.16)
        self.box(METAL1, x - 0.08, start - 0.05, x + 0.08, start + span + 0.05)

    def mos(self, x0, kind, width, fingers, strips, gate):
        """One transistor with its Activ from (x0, 0); gate pad below, strips taken up."""
        active = fingers * FINGER_PITCH + 0.3
        self.box(ACTIV, x0, 0, x0 + active, width)
        if kind == "p":
            self.box(PSD, x0 - 0.18, -0.3, x0 + active + 0.18, width + 0.3)
        for finger in range(fingers):
            gx = x0 + 0.34 + finger * FINGER_PITCH
            self.box(GATPOLY, gx, -0.4, gx + GATE, width + 0.18)
        first, last = x0 + 0.34, x0 + 0.34 + (fingers - 1) * FINGER_PITCH + GATE
        middle = (first + last) / 2
        self.box(GATPOLY, min(first, middle - 0.18), -0.76, max(last, middle + 0.18), -0.4)
        self.box(CONT, middle - 0.08, -0.66, middle + 0.08, -0.5)
        self.box(METAL1, middle - 0.15, -1.2, middle + 0.15, -0.43)
        self.via1(middle, -1.0)
        self.down.append((middle, -1.0, gate))
        for index, net in enumerate(strips):
            sx = x0 + 0.15 + index * FINGER_PITCH
            if net == "vout":
                # Contacts on the middle 1.5 um only, which shortens the drain's Metal1 beside the source strips.
                reach = min(width, 1.5) / 2
                self.contact_column(sx, width / 2 - reach, width / 2 + reach)
                self.vout = (sx, width / 2)
                continue
            self.contact_column(sx, 0, width)
            top = width - 0.145 if width >= 0.6 else width / 2
            self.via1(sx, top)
            self.up.append((sx, top, net))
        return x0 + active

    def ptap(self, x, y, net):
        """Substrate or p-well tie, its Metal1 taken up to the net's track."""
        super().ptap(x, y)
        self.square(VIA1, x + 0.39, y + 0.39, 0.19)
        self.up.append((x + 0.39, y + 0.39, net))

    def ntap(self, x, y, net):
        super().ntap(x, y)
        self.square(VIA1, x + 0.5, y + 0.5, 0.19)
        self.up.append((x + 0.5, y + 0.5, net))

    def devices(self, x, group):
        for name, kind, width, fingers, strips, gate in GROUPS[group]:
            x = self.mos(x, kind, width, fingers, strips, gate) + DEVICE_GAP
        return x - DEVICE_GAP

    def isolated_well(self, x, net, height):
        """Devices in a p-well on net, ringed by NWell on vdd over nBuLay; returns the ring's right edge."""
        hole_left = x + RING
        tap_x = hole_left + HOLE_MARGIN
        self.ptap(tap_x, 0, net)
        right = self.devices(tap_x + 0.78 + DEVICE_GAP, net)
        hole = (hole_left, -HOLE_BOTTOM, right + HOLE_MARGIN, height + HOLE_MARGIN)
        outer = (hole[0] - RING, hole[1] - RING, hole[2] + RING, hole[3] + RING)
        ring = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(hole[:2], hole[2:]), "not")
        for polygon in ring:
            self.cell.add(gdstk.Polygon(polygon.points, layer=NWELL[0], datatype=NWELL[1]))
        self.box(NBULAY, hole[0] - BURIED_GROWTH, hole[1] - BURIED_GROWTH, hole[2] + BURIED_GROWTH, hole[3] + BURIED_GROWTH)

        # ring tap on vdd
        inner = tuple(value + RING_TAP * sign for value, sign in zip(outer, (1, 1, -1, -1)))
        tap_hole = tuple(value - RING_TAP * sign for value, sign in zip(hole, (1, 1, -1, -1)))
        for layer in (ACTIV, METAL1):
            for polygon in gdstk.boolean(gdstk.rectangle(inner[:2], inner[2:]), gdstk.rectangle(tap_hole[:2], tap_hole[2:]), "not"):
                self.cell.add(gdstk.Polygon(polygon.points, layer=layer[0], datatype=layer[1]))
        centre = [(inner[0] + tap_hole[0]) / 2, (inner[1] + tap_hole[1]) / 2, (inner[2] + tap_hole[2]) / 2, (inner[3] + tap_hole[3]) / 2]
        for y in self.steps(centre[1], centre[3]):
            for cx in (centre[0], centre[2]):
                self.square(CONT, cx, y, 0.16)
        for cx in self.steps(centre[0], centre[2]):
            for y in (centre[1], centre[3]):
                self.square(CONT, cx, y, 0.16)
        self.square(VIA1, centre[0], centre[3], 0.19)
        self.up.append((centre[0], centre[3], "vdd"))
        return outer

    @staticmethod
    def steps(start, end, pitch=0.36):
        """Contact centres from start to end, corners included."""
        count = int((end - start) // pitch)
        return [round((start + index * (end - start) / count) * 200) / 200 for index in range(count + 1)]

    def n_well(self, x, net):
        """PMOS in an NWell on net, with its tie at the right; returns the well's right edge."""
        right = self.devices(x + 0.6, net)
        self.ntap(right + 0.6, 0, net)
        self.box(NWELL, x, -0.9, right + 2.2, 2.0 + 0.6)
        return right + 2.2


def draw():
    switch = Switch()

    # DEVICE ROW
    # The nets that reach both channels cross the row in the gaps between groups, next to their
    # devices, so that the boosted nets' tracks stay short.
    spine = {}
    x = 0.0
    switch.ptap(x, 0.6, "vss")
    x = switch.devices(x + 0.78 + DEVICE_GAP, "substrate")
    spine["sample_b"] = x + 1.0
    x = switch.n_well(x + 2.0, "vdd")
    spine["vdd"] = x + 0.8
    switch.ptap(x + 1.3, 0.6, "vss")
    ring_mid = switch.isolated_well(x + 3.0, "mid", 2.0)
    ring_cbot = switch.isolated_well(ring_mid[2] + 3.6, "cbot", 4.0)
    x = ring_cbot[2]
    for index, net in enumerate(("pgate", "ctop", "gate")):
        spine[net] = x + 0.8 + index * TRACK_PITCH
    x = switch.n_well(x + 3.0, "ctop")
    switch.ptap(x + 1.0, 0.6, "vss")
    ring_top = max(ring_cbot[3], ring_mid[3])
    ring_bottom = min(ring_cbot[1], ring_mid[1])

    # CHANNELS
    top_track = {net: ring_top + 1.0 + index * TRACK_PITCH for index, net in enumerate(TOP_NETS)}
    bottom_track = {net: ring_bottom - 1.0 - index * TRACK_PITCH for index, net in enumerate(BOTTOM_NETS)}
    spans = {}
    for terminals, tracks in ((switch.up, top_track), (switch.down, bottom_track)):
        for tx, ty, net in terminals:
            y = tracks[net]
            switch.box(METAL2, tx - COLUMN / 2, min(ty, y) - 0.15, tx + COLUMN / 2, max(ty, y) + 0.15)
            switch.square(VIA2, tx, y, 0.19)
            spans.setdefault((net, y), []).append(tx)
    for net, sx in spine.items():
        switch.box(METAL2, sx - COLUMN / 2, bottom_track[net] - 0.15, sx + COLUMN / 2, top_track[net] + 0.15)
        for y in (bottom_track[net], top_track[net]):
            switch.square(VIA2, sx, y, 0.19)
            spans.setdefault((net, y), []).append(sx)

    # BOOT CAPACITOR
    # The cap_cmim PCell's pattern: Vmim at 1.26 um pitch, TopMetal1 0.42 um past them.
    cap_x = ring_cbot[0]
    cap_y = max(top_track.values()) + 2.0
    switch.box(MIM, cap_x, cap_y, cap_x + CAP_SIDE, cap_y + CAP_SIDE)
    switch.box(METAL5, cap_x - 0.6, cap_y - 0.6, cap_x + CAP_SIDE + 0.6, cap_y + CAP_SIDE + 0.6)
    count = int((CAP_SIDE - 0.72 + 0.84) / 1.26 + 1e-6)
    offset = round((CAP_SIDE - (count * 1.26 - 0.84 + 0.72)) / 2, 3)
    first = 0.36 + offset
    for i in range(count):
        for j in range(count):
            vx, vy = cap_x + first + i * 1.26, cap_y + first + j * 1.26
            switch.box(VMIM, vx, vy, vx + 0.42, vy + 0.42)
    inset = first - 0.42
    switch.box(TOPMETAL1, cap_x + inset, cap_y + inset, cap_x + CAP_SIDE - inset, cap_y + CAP_SIDE - inset)

    # bottom plate down to cbot
    drop = cap_x + 2.0
    switch.box(METAL4, drop - 0.4, top_track["cbot"] - 0.25, drop + 0.4, cap_y + 0.6)
    switch.vias(VIA4, drop, cap_y - 0.3, count_x=2)
    switch.vias(VIA3, drop, top_track["cbot"])
    spans[("cbot", top_track["cbot"])].append(drop)

    # top plate out to the right, down to ctop
    landing = cap_x + CAP_SIDE + 3.6
    switch.box(TOPMETAL1, cap_x + CAP_SIDE - inset - 1.0, cap_y + 0.6, landing + 1.0, cap_y + 2.6)
    switch.square(TOPVIA1, landing, cap_y + 1.6, 0.42)
    switch.square(METAL5, landing, cap_y + 1.6, 1.2)
    switch.vias(VIA4, landing, cap_y + 1.6, count_x=2, count_y=2)
    switch.box(METAL4, landing - 0.4, top_track["ctop"] - 0.25, landing + 0.4, cap_y + 2.1)
    switch.vias(VIA3, landing, top_track["ctop"])
    spans[("ctop", top_track["ctop"])].append(landing)

    # TRACKS AND LABELS
    # vout stays on XMswitch's drain strip, because any wire on it adds to the hold load.
    labelled = set()
    for (net, y), xs in spans.items():
        switch.box(METAL3, min(xs) - 0.25, y - TRACK / 2, max(xs) + 0.25, y + TRACK / 2)
        if net not in labelled:
            switch.label(METAL3, net, (min(xs) + max(xs)) / 2, y)
            labelled.add(net)
    switch.label(METAL1, "vout", *switch.vout)
    return switch.cell, {"cbot": ring_cbot, "mid": ring_mid}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/wica_bootstrap.gds")
    arguments = parser.parse_args()
    library = gdstk.Library("wica", unit=1e-6, precision=1e-9)
    cell, rings = draw()
    library.add(cell)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    for net, (x0, y0, x1, y1) in rings.items():
        print(f"ring on {net}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
