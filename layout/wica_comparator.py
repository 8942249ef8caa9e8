#!/usr/bin/env python3
"""Draws wica_comparator, the StrongARM comparator, into build/gds/wica_comparator.gds."""

import argparse
from pathlib import Path

import gdstk

from wica_cdac import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA1, VIA2, VIA3, Drawing

LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# The left half (side -1) holds the devices of sa_n and di_n, the right half their mirror images.
SIDES = {-1: {"sa": "sa_n", "di": "di_n", "out": "outp", "chain": "n"},
         1: {"sa": "sa_p", "di": "di_p", "out": "outn", "chain": "p"}}

# DEVICE GRID
END = 0.34                 # Activ past the outer gate edge, as the PCells draw it
INNER = 0.38               # gate to gate across a contacted strip
PAD = 0.31                 # gate pad, poly and Metal1
PAD_OFFSET = 0.23          # pad contact from the gate edge it grows from
VIA_PAD = 0.29
STACK_PAD = 0.38           # Metal2 between stacked vias, for the area rule
WIRE = 0.2
BAR = 0.3
LATCH_SPACE = 0.44
FIRST_P = 0.7              # first inverter's PMOS
LATCH_N = 0.4              # output cell's NMOS

# PAIR ROW: tail, B, di_p | di_n, A, tail from the centre outward, one island a finger
PAIR_GAP = 0.3
ISLAND = 2 * END + 0.13
PAIR_WIDTH = 1.25
PAIR_Y = 4.1
DUMMY_SPACE = 0.1       # dummy gate to the island's end
DUMMY_PAD_Y = PAIR_Y - 0.5
INP_Y, INN_Y = PAIR_Y - 0.6, PAIR_Y + PAIR_WIDTH + 0.35

# LEVELS
RAIL = 0.8
TAIL_Y = 1.3
TAIL_BAR_Y = 2.4
BUS_P, BUS_N = 6.2, 6.75   # di buses on Metal3
BUS_END = 1.555
TWIST = 0.15
BUS_TRIM = 0.45
LATCH_N_Y = 7.2
LATCH_INNER = 0.62
CROSS_N, CROSS_P = 9.55, 10.05
LATCH_P_Y = 10.65
RESET_WIDTH = 0.6
RESET_INNER = 2.21
DI_RESET_Y = LATCH_N_Y + 0.6
VDD_Y = 13.3
OUT_P_Y = 14.9
OUT_N_TOP = 17.3
ROW_1, ROW_2 = 15.85, 16.4
OUT_LOW_Y, OUT_HIGH_Y = 14.55, 17.65   # outp and outn across the centre line
ORIGIN_U, CROSS_U = 4.6, 3.7
VSS_TOP_Y = 17.7
CLOCK_U = 4.4
STRAP_U = 5.0
HALF_WIDTH = 5.4


class Comparator(Drawing):
    """Boxes given in u, the distance from the centre line, on one side."""

    def __init__(self):
        super().__init__("wica_comparator")
        self.devices = {}
        self.nets = {}

    def side_box(self, side, layer, u0, y0, u1, y1, net=None):
        x0, x1 = sorted((side * u0, side * u1))
        self.box(layer, x0, y0, x1, y1)
        if net:
            self.nets.setdefault(net, []).append((layer, x0, y0, x1, y1))

    def text(self, layer, name, x, y):
        number, datatype = LABEL[layer]
        self.cell.add(gdstk.Label(name, (x, y), layer=number, texttype=datatype))

    def via_stack(self, side, u, y, top, net=None):
        """Vias from Metal1 up to top (METAL2, METAL3 or METAL4) at one point, with their landing pads."""
        layers = [METAL1, METAL2, METAL3, METAL4]
        vias = [VIA1, VIA2, VIA3]
        last = layers.index(top)
        for index, layer in enumerate(layers[:last + 1]):
            half = (STACK_PAD if 0 < index < last else VIA_PAD) / 2
            self.side_box(side, layer, u - half, y - half, u + half, y + half, net)
            if index < last:
                self.side_box(side, vias[index], u - 0.095, y - 0.095, u + 0.095, y + 0.095)

    def via2(self, side, u, y):
        self.side_box(side, VIA2, u - 0.095, y - 0.095, u + 0.095, y + 0.095)

    def mos(self, name, side, inner, y0, width, lengths, strips, space=INNER):
        """An island along u from inner outward; strips lists the nets from inner to outer (None: no contact).

        Returns the strip centres and gate edges in u."""
        centres, gates = [], []
        u = inner + END
        centres.append(inner + 0.15)
        for length in lengths:
            gates.append((u, u + length))
            centres.append(u + length + space / 2)
            u += length + space
        centres[-1] = gates[-1][1] + 0.19
        outer = gates[-1][1] + END
        self.side_box(side, ACTIV, inner, y0, outer, y0 + width)
        for g0, g1 in gates:
            self.side_box(side, GATPOLY, g0, y0 - 0.18, g1, y0 + width + 0.18)
        for centre, net in zip(centres, strips):
            if net is None:
                continue
            for cy in contact_rows(y0, y0 + width):
                self.side_box(side, CONT, centre - 0.08, cy, centre + 0.08, cy + 0.16)
            self.side_box(side, METAL1, centre - 0.08, y0, centre + 0.08, y0 + width, net)
        x0, x1 = sorted((side * inner, side * outer))
        self.devices[name] = (x0, y0, x1, y0 + width)
        return centres, gates

    def gate_pad(self, side, gate, y, toward, gate_top=None):
        """Contacted pad beside a gate at height y, grown outward (toward=1) or inward (-1); returns its centre u."""
        g0, g1 = gate
        centre = g0 + PAD_OFFSET if toward > 0 else g1 - PAD_OFFSET
        half = PAD / 2
        self.side_box(side, GATPOLY, min(g0, centre - half), y - half, max(g1, centre + half), y + half)
        if gate_top is not None:
            self.side_box(side, GATPOLY, g0, y, g1, gate_top)
        self.side_box(side, CONT, centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        self.side_box(side, METAL1, centre - half, y - half, centre + half, y + half)
        return centre

    def vline(self, side, layer, u, y0, y1, net=None, width=WIRE):
        self.side_box(side, layer, u - width / 2, y0, u + width / 2, y1, net)

    def hline(self, side, layer, u0, u1, y, net=None, width=WIRE):
        self.side_box(side, layer, min(u0, u1), y - width / 2, max(u0, u1), y + width / 2, net)


def contact_rows(y0, y1):
    count = max(1, int((y1 - y0 - 0.14 + 0.2 + 1e-6) // 0.36))
    span = (count - 1) * 0.36 + 0.16
    start = (y0 + y1 - span) / 2
    return [start + index * 0.36 for index in range(count)]


def draw_pair(d, side):
    """Two fingers of the ABBA pair, each an island of its own, with the dummy gate at the row's end."""
    top = PAIR_Y + PAIR_WIDTH
    (b_tail, b_drain), b_gates = d.mos(f"B{side:+d}", side, PAIR_GAP / 2, PAIR_Y, PAIR_WIDTH, [0.13], ["tail", "di_p"])
    a_inner = PAIR_GAP / 2 + ISLAND + PAIR_GAP
    (a_drain, a_tail), a_gates = d.mos(f"A{side:+d}", side, a_inner, PAIR_Y, PAIR_WIDTH, [0.13], ["di_n", "tail"])

    # dummy gate on vss
    outer = a_inner + ISLAND
    dummy = (outer + DUMMY_SPACE, outer + DUMMY_SPACE + 0.13)
    d.side_box(side, GATPOLY, dummy[0], PAIR_Y - 0.18, dummy[1], top + 0.18)
    x0, x1 = sorted((side * dummy[0], side * dummy[1]))
    d.devices[f"dummy{side:+d}"] = (x0, PAIR_Y, x1, top)
    dummy_pad = d.gate_pad(side, dummy, DUMMY_PAD_Y, 1, gate_top=PAIR_Y - 0.18)
    d.vline(side, METAL1, dummy_pad, RAIL / 2, DUMMY_PAD_Y, width=0.16)

    # Both A gates hang from a poly bar below the row, both B gates from one above it, which keeps
    # the input wiring far shorter than metal bars would.
    a_gate = a_gates[0]
    d.side_box(side, GATPOLY, a_gate[0], INP_Y, a_gate[1], PAIR_Y - 0.18)
    d.side_box(side, GATPOLY, 0.0, INP_Y - 0.065, a_gate[1], INP_Y + 0.065)
    pad = (b_drain + a_drain) / 2
    d.side_box(side, GATPOLY, pad - PAD / 2, INP_Y - PAD / 2, pad + PAD / 2, INP_Y + PAD / 2)
    d.side_box(side, CONT, pad - 0.08, INP_Y - 0.08, pad + 0.08, INP_Y + 0.08)
    d.side_box(side, METAL1, pad - PAD / 2, INP_Y - PAD / 2, pad + PAD / 2, INP_Y + PAD / 2, "inp")
    b_gate = b_gates[0]
    d.side_box(side, GATPOLY, b_gate[0], top + 0.18, b_gate[1], INN_Y)
    d.side_box(side, GATPOLY, 0.0, INN_Y - 0.065, b_gate[1], INN_Y + 0.065)

    # tail strips down to the tail bar
    for strip in (b_tail, a_tail):
        d.vline(side, METAL1, strip, TAIL_BAR_Y, PAIR_Y, "tail", width=0.16)

    # Drain drops on Metal2. Each side's own di runs on the upper bus track. On the left the
    # di_n drop goes on up to M3, on the right the di_n drop stops at the lower track and the
    # di_p riser to M4 starts at the upper one.
    own = SIDES[side]["di"]
    for strip, net in ((b_drain, "di_p"), (a_drain, "di_n")):
        bus = BUS_N if net == own else BUS_P
        end = LATCH_N_Y + 0.4 if strip == a_drain and net == own else bus + 0.145
        d.vline(side, METAL1, strip, top, top + 0.5, net, width=0.16)
        d.via_stack(side, strip, top + 0.35, METAL2, net)
        d.vline(side, METAL2, strip, top + 0.2, end, net)
        d.via2(side, strip, bus)
    if own == "di_p":
        d.vline(side, METAL2, a_drain, BUS_N - 0.145, LATCH_N_Y + 0.4, own)
        d.via2(side, a_drain, BUS_N)
    d.via_stack(side, a_drain, LATCH_N_Y + 0.25, METAL2, own)


def draw_latch(d, side):
    """Cross-coupled NMOS and PMOS of one side and its reset devices."""
    nets = SIDES[side]
    sa, di = nets["sa"], nets["di"]
    (drain, source), gates = d.mos(f"M{3 if side < 0 else 4}", side, LATCH_INNER, LATCH_N_Y, 2.0, [0.26], [sa, di])
    d.mos(f"M{5 if side < 0 else 6}", side, LATCH_INNER, LATCH_P_Y, 2.0, [0.26], [sa, "vdd"])
    gate = gates[0]
    d.side_box(side, GATPOLY, gate[0], LATCH_N_Y + 2.0, gate[1], LATCH_P_Y)

    # drains joined through the gap, source to vdd
    d.side_box(side, METAL1, drain - 0.08, LATCH_N_Y, drain + 0.08, LATCH_P_Y + 2.0, sa)
    d.side_box(side, METAL1, source - 0.08, LATCH_P_Y + 2.0, source + 0.08, VDD_Y + 0.1)

    # Reset devices, one for sa in the PMOS row and one for di in an n-well finger beside the
    # latch NMOS, so di's reset wire stays short.
    reset_y = LATCH_P_Y + 2.0 - RESET_WIDTH
    (reset_sa, reset_vdd), (sa_gate,) = d.mos(f"M{7 if side < 0 else 8}", side, RESET_INNER, reset_y, RESET_WIDTH,
                                              [0.13], [sa, "vdd"])
    (reset_di, _), (di_gate,) = d.mos(f"M{9 if side < 0 else 10}", side, RESET_INNER, DI_RESET_Y, RESET_WIDTH,
                                      [0.13], [di, "vdd"])
    d.side_box(side, METAL1, reset_vdd - 0.08, DI_RESET_Y, reset_vdd + 0.08, VDD_Y + 0.1)
    for device_gate, y in ((sa_gate, reset_y - 0.4), (di_gate, DI_RESET_Y - 0.4)):
        pad = d.gate_pad(side, device_gate, y, -1, gate_top=y + 0.4 - 0.18)
        d.via_stack(side, pad, y, METAL3, "clk")
        d.hline(side, METAL3, pad - 0.19, CLOCK_U + 0.1, y, "clk", width=BAR)
    d.hline(side, METAL1, source, reset_di, DI_RESET_Y + 0.3, di)

    # sa to its reset device and up to the first inverter
    tap_y = reset_y + 0.3
    d.via_stack(side, drain, tap_y, METAL2, sa)
    d.via_stack(side, reset_sa, tap_y, METAL2, sa)
    d.hline(side, METAL2, drain - 0.145, reset_sa + 0.145, tap_y, sa, width=VIA_PAD)

    # sa rises to the first inverter on Metal4, well above the vdd rail it crosses
    d.side_box(side, VIA2, drain - 0.095, tap_y - 0.095, drain + 0.095, tap_y + 0.095)
    d.side_box(side, METAL3, drain - STACK_PAD / 2, tap_y - STACK_PAD / 2, drain + STACK_PAD / 2, tap_y + STACK_PAD / 2, sa)
    d.side_box(side, VIA3, drain - 0.095, tap_y - 0.095, drain + 0.095, tap_y + 0.095)
    d.vline(side, METAL4, drain, tap_y - 0.145, ROW_1 + 0.145, sa)
    return drain, gate


def draw_output(d, side):
    """Two inverters and the drivers and keeper of the output that the side pulls up."""
    nets = SIDES[side]
    chain = nets["chain"]
    first, second = f"sai_{chain}", f"sab_{chain}"
    out, other = nets["out"], SIDES[-side]["out"]

    def inverter(name, inner, p_width, n_width, out_net, row, p_bottom=OUT_P_Y):
        centres, gates = d.mos(f"{name}_p", side, inner, p_bottom, p_width, [0.13], ["vdd", out_net])
        d.mos(f"{name}_n", side, inner, OUT_N_TOP - n_width, n_width, [0.13], ["vss", out_net])
        rail, output = centres
        g0, g1 = gates[0]
        d.side_box(side, GATPOLY, g0, p_bottom + p_width, g1, OUT_N_TOP - n_width)
        pad = d.gate_pad(side, gates[0], row, -1)
        d.side_box(side, METAL1, output - 0.08, p_bottom, output + 0.08, OUT_N_TOP, out_net)
        d.side_box(side, METAL1, rail - 0.08, VDD_Y + 0.9, rail + 0.08, p_bottom + 0.1)
        d.side_box(side, METAL1, rail - 0.08, OUT_N_TOP - 0.1, rail + 0.08, VSS_TOP_Y + 0.1)
        return pad, output

    # The first inverter's PMOS hangs below the row, so its gate pad keeps clear of the Activ.
    first_pad, first_out = inverter(f"I1{chain}", 0.53, FIRST_P, 0.4, first, ROW_1, OUT_P_Y + 0.45 - FIRST_P)
    d.via_stack(side, first_pad, ROW_1, METAL4, nets["sa"])
    second_pad, second_out = inverter(f"I2{chain}", 2.0, 0.3, 0.3, second, ROW_2)
    d.side_box(side, METAL1, first_out - 0.08, ROW_2 - PAD / 2, second_pad, ROW_2 + PAD / 2, first)

    # Output cell. P: own output, sab, vdd, other output, own output. N: other output, sai, vss,
    # other output, own output. The keeper's gate runs through, the driver gates are split.
    centres, gates = d.mos(f"latch{chain}_p", side, 3.2, OUT_P_Y, 0.5, [0.13, 0.13], [out, "vdd", out], LATCH_SPACE)
    _, n_gates = d.mos(f"latch{chain}_n", side, 3.2, OUT_N_TOP - LATCH_N, LATCH_N, [0.13, 0.13], [other, "vss", out],
                       LATCH_SPACE)
    s0, s1, s2 = centres
    g0, g1 = gates[1]
    d.side_box(side, GATPOLY, g0, OUT_P_Y + 0.5, g1, OUT_N_TOP - LATCH_N)
    sab_pad = d.gate_pad(side, gates[0], ROW_1, 1, gate_top=OUT_P_Y + 0.5)
    sai_pad = d.gate_pad(side, n_gates[0], ROW_2, -1, gate_top=OUT_N_TOP - LATCH_N)
    cross_pad = d.gate_pad(side, gates[1], ROW_2, -1)
    d.side_box(side, METAL1, s2 - 0.08, OUT_P_Y, s2 + 0.08, OUT_N_TOP, out)
    d.side_box(side, METAL1, s1 - 0.08, VDD_Y + 0.9, s1 + 0.08, OUT_P_Y + 0.1)
    d.side_box(side, METAL1, s1 - 0.08, OUT_N_TOP - 0.1, s1 + 0.08, VSS_TOP_Y + 0.1)
    d.via_stack(side, s0, OUT_P_Y + 0.25, METAL2, out)
    d.via_stack(side, s2, OUT_P_Y + 0.25, METAL2, out)
    d.hline(side, METAL2, s0, s2, OUT_P_Y + 0.25, out, width=VIA_PAD)
    d.via2(side, s2, OUT_P_Y + 0.25)

    # sab on Metal2 over the output strip, sai on Metal2 over sab's strip
    d.via_stack(side, second_out, ROW_1, METAL2, second)
    d.via_stack(side, sab_pad, ROW_1, METAL2, second)
    d.hline(side, METAL2, second_out, sab_pad, ROW_1, second, width=VIA_PAD)
    d.via_stack(side, second_pad, ROW_2, METAL2, first)
    d.via_stack(side, sai_pad, ROW_2, METAL2, first)
    d.hline(side, METAL2, second_pad, sai_pad, ROW_2, first, width=VIA_PAD)

    # The other output lands on Metal3 at the keeper's gate and at the pull-down's drain.
    other_y = OUT_N_TOP - LATCH_N / 2
    d.via_stack(side, cross_pad, ROW_2, METAL3, other)
    d.via_stack(side, s0, other_y, METAL3, other)
    d.hline(side, METAL3, CROSS_U, cross_pad, ROW_2, other, width=VIA_PAD)
    d.hline(side, METAL3, s0, CROSS_U, other_y, other, width=VIA_PAD)
    return s2


def draw_buses(d):
    # di_n's bus runs further out at both ends, which balances the Metal4 bridge that di_p takes
    # over the twist.
    for side in (-1, 1):
        own, other = SIDES[side]["di"], SIDES[-side]["di"]
        d.hline(side, METAL3, TWIST + 0.21, BUS_END + (BUS_TRIM if own == "di_n" else 0), BUS_N, own, width=BAR)
        d.hline(side, METAL3, TWIST + 0.21, BUS_END + (BUS_TRIM if other == "di_n" else 0), BUS_P, other, width=BAR)
        d.text(METAL3, own, side * 1.2, BUS_N)
    d.box(METAL3, -TWIST - 0.21, BUS_N - BAR / 2, TWIST, BUS_N + BAR / 2)
    d.box(METAL3, -TWIST, BUS_P - BAR / 2, TWIST + 0.21, BUS_P + BAR / 2)
    d.box(METAL3, -TWIST, BUS_P - BAR / 2, TWIST, BUS_N + BAR / 2)
    for x0, x1, y0, y1 in ((-0.65, TWIST, BUS_P - 0.15, BUS_P + 0.15), (-TWIST, TWIST, BUS_P - 0.15, BUS_N + 0.15),
                           (-TWIST, 0.65, BUS_N - 0.15, BUS_N + 0.15)):
        d.box(METAL4, x0, y0, x1, y1)
    for x, y in ((-0.5, BUS_P), (0.5, BUS_N)):
        d.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_tail(d):
    """Tail device on the centre line, its gate across it and contacted on both sides."""
    d.box(ACTIV, -0.2, TAIL_Y, 0.2, TAIL_Y + 0.81)
    gate_y = TAIL_Y + END
    d.box(GATPOLY, -0.72, gate_y, 0.72, gate_y + 0.13)
    d.devices["M0"] = (-0.2, TAIL_Y, 0.2, TAIL_Y + 0.81)
    for y in (TAIL_Y + 0.07, gate_y + 0.13 + 0.11):
        d.box(CONT, -0.08, y, 0.08, y + 0.16)
    d.box(METAL1, -0.08, RAIL - 0.1, 0.08, TAIL_Y + 0.28)
    d.box(METAL1, -0.08, gate_y + 0.19, 0.08, TAIL_BAR_Y + 0.2)
    d.box(METAL1, -2.0, TAIL_BAR_Y, 2.0, TAIL_BAR_Y + 0.2)
    pad_y = gate_y + 0.065
    for side in (-1, 1):
        d.side_box(side, GATPOLY, 0.41, pad_y - PAD / 2, 0.72, pad_y + PAD / 2)
        d.side_box(side, CONT, 0.485, pad_y - 0.08, 0.645, pad_y + 0.08)
        d.side_box(side, METAL1, 0.41, pad_y - PAD / 2, 0.72, pad_y + PAD / 2)
        d.side_box(side, VIA1, 0.47, pad_y - 0.095, 0.66, pad_y + 0.095)

    # clock on the centre line, from the bottom edge to the gate
    d.box(METAL2, -0.1, 0.0, 0.1, pad_y + 0.15)
    d.box(METAL2, -0.72, pad_y - 0.15, 0.72, pad_y + 0.15)
    d.box(VIA2, -0.095, RAIL / 2 - 0.095, 0.095, RAIL / 2 + 0.095)
    d.box(METAL3, -CLOCK_U - 0.1, RAIL / 2 - 0.15, CLOCK_U + 0.1, RAIL / 2 + 0.15)
    d.text(METAL2, "clk", 0.0, 0.2)


def draw_rails(d):
    top = VSS_TOP_Y + RAIL
    d.box(METAL1, -HALF_WIDTH, 0.0, HALF_WIDTH, RAIL)
    d.box(METAL1, -HALF_WIDTH, VDD_Y, HALF_WIDTH, VDD_Y + 1.0)
    d.box(METAL1, -HALF_WIDTH, VSS_TOP_Y, HALF_WIDTH, top)
    d.text(METAL1, "vss", -HALF_WIDTH + 0.4, RAIL / 2)
    d.text(METAL1, "vdd", -HALF_WIDTH + 0.4, VDD_Y + 0.5)
    for side in (-1, 1):
        for u in (1.0, 3.0):
            x = u if side > 0 else -u - 0.78
            d.ptap(x, 0.01)
            d.ptap(x, VSS_TOP_Y + 0.01)
        d.ntap(2.6 if side > 0 else -3.6, VDD_Y)

        # vss straps joining both rails, clock branch up to the reset devices
        d.vline(side, METAL2, STRAP_U, 0.1, top - 0.1, width=0.4)
        for y in (RAIL / 2, VSS_TOP_Y + RAIL / 2):
            d.side_box(side, VIA1, STRAP_U - 0.095, y - 0.095, STRAP_U + 0.095, y + 0.095)
        d.vline(side, METAL3, CLOCK_U, RAIL / 2 - 0.15, LATCH_P_Y + 2.0 - RESET_WIDTH - 0.25, "clk")
    d.ntap(-0.5, VDD_Y)

    # N-well over both PMOS bands and the vdd rail, pSD 0.3 past every PMOS gate end. The well
    # starts above both cross-coupling wires, so both see the substrate.
    d.box(NWELL, -HALF_WIDTH + 0.2, LATCH_P_Y - 0.35, HALF_WIDTH - 0.2, OUT_P_Y + 1.0)
    d.box(PSD, -4.0, LATCH_P_Y - 0.3, 4.0, LATCH_P_Y + 2.3)
    d.box(PSD, -4.9, OUT_P_Y - 0.55, 4.9, OUT_P_Y + 0.9)
    for side in (-1, 1):
        d.side_box(side, NWELL, 1.9, DI_RESET_Y - 0.35, 3.4, LATCH_P_Y - 0.35)
        d.side_box(side, PSD, RESET_INNER - 0.18, DI_RESET_Y - 0.3, RESET_INNER + 0.99, DI_RESET_Y + RESET_WIDTH + 0.3)


def draw():
    d = Comparator()
    draw_rails(d)
    draw_tail(d)
    for side in (-1, 1):
        draw_pair(d, side)
        draw_latch(d, side)

    # input ports: inp on the left pad of its bar, inn on a pad in the middle of its bar
    d.text(METAL1, "inp", -(PAIR_GAP + ISLAND), INP_Y)
    d.box(GATPOLY, -PAD / 2, INN_Y - PAD / 2, PAD / 2, INN_Y + PAD / 2)
    d.box(CONT, -0.08, INN_Y - 0.08, 0.08, INN_Y + 0.08)
    d.box(METAL1, -PAD / 2, INN_Y - PAD / 2, PAD / 2, INN_Y + PAD / 2)
    d.text(METAL1, "inn", 0.0, INN_Y)

    # di buses on Metal3, each on the upper track on its own side; they swap on the centre line,
    # di_n on Metal3 and di_p over it on Metal4
    draw_buses(d)

    # cross-coupling on Metal2: each drain to the opposite gate pad
    drain = LATCH_INNER + 0.15
    gate = (LATCH_INNER + END, LATCH_INNER + END + 0.26)
    for side, y in ((-1, CROSS_N), (1, CROSS_P)):
        sa = SIDES[side]["sa"]
        d.via_stack(side, drain, y, METAL2, sa)
        pad = d.gate_pad(-side, gate, y, 1)
        d.side_box(-side, VIA1, pad - 0.095, y - 0.095, pad + 0.095, y + 0.095)
        x0, x1 = sorted((side * (drain + 0.145), -side * (pad + 0.145)))
        d.box(METAL2, x0, y - WIRE / 2, x1, y + WIRE / 2)
        d.nets.setdefault(sa, []).append((METAL2, x0, y - WIRE / 2, x1, y + WIRE / 2))
        d.text(METAL1, sa, side * drain, LATCH_N_Y + 1.0)

    d.text(METAL1, "tail", 0.0, TAIL_BAR_Y + 0.1)

    # Output stage. Each output runs from its own side's strap on Metal3, outp below the stage and
    # outn above it, down or up the other side's Metal3 column.
    for side, y in ((-1, OUT_LOW_Y), (1, OUT_HIGH_Y)):
        strip = draw_output(d, side)
        out = SIDES[side]["out"]
        strap_y = OUT_P_Y + 0.25
        d.hline(side, METAL3, strip - VIA_PAD / 2, ORIGIN_U + 0.1, strap_y, out, width=VIA_PAD)
        d.vline(side, METAL3, ORIGIN_U, min(y, strap_y) - 0.1, max(y, strap_y) + 0.1, out)
        d.vline(-side, METAL3, CROSS_U, min(y, ROW_2) - 0.1, max(y, OUT_N_TOP - LATCH_N / 2) + 0.1, out)
        x0, x1 = sorted((side * (ORIGIN_U + 0.1), -side * (CROSS_U + 0.1)))
        d.box(METAL3, x0, y - WIRE / 2, x1, y + WIRE / 2)
        d.nets.setdefault(out, []).append((METAL3, x0, y - WIRE / 2, x1, y + WIRE / 2))
        d.text(METAL1, out, side * strip, OUT_N_TOP - 0.3)
    return d


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/wica_comparator.gds")
    arguments = parser.parse_args()
    library = gdstk.Library("wica", unit=1e-6, precision=1e-9)
    library.add(draw().cell)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)


if __name__ == "__main__":
    main()
