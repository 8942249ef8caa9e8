#!/usr/bin/env python3
"""Top-plate capacitance to the substrate of small MIM arrays, as signoff's extraction gives it.

Each array is n x n units of 3.5 um on one continuous Metal5 plate, which shields the whole
substrate under it, with one TopMetal1 pad a unit joined by straps. A unit on its own and its
TopMetal1 pad alone over a Metal5 plate separate the MIM area's share from the metal's. The cells,
their schematics and a configuration are written into build/mim, and `signoff extract` matches and
extracts them.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from wica_cdac import MIM, METAL5, PLATE_MARGIN, STRAP_WIDTH, TOPMETAL1, VMIM, Drawing  # noqa: E402

SIZES = (3, 6, 10)
UNIT_SIDE_UM = 3.5
PITCH = 5.0
PAD_INSET = (UNIT_SIDE_UM - STRAP_WIDTH) / 2
UNIT = 1e-15

CONFIGURATION = """kind = "analog"
kit = "ihp-sg13g2"

[library]
layout = "build/mim/{{cell}}.gds"
schematic = "build/mim/{{cell}}.spice"
cells = [{cells}]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40
"""


def pad(drawing, x, y):
    drawing.box(TOPMETAL1, x + PAD_INSET, y + PAD_INSET, x + UNIT_SIDE_UM - PAD_INSET, y + UNIT_SIDE_UM - PAD_INSET)


def array(name, count, with_mim=True):
    """count x count units at the DAC's pitch, bottom plates merged into one Metal5 plate."""
    drawing = Drawing(name)
    span = (count - 1) * PITCH + UNIT_SIDE_UM
    drawing.box(METAL5, -PLATE_MARGIN, -PLATE_MARGIN, span + PLATE_MARGIN, span + PLATE_MARGIN)
    for column in range(count):
        for row in range(count):
            x, y = column * PITCH, row * PITCH
            if with_mim:
                drawing.box(MIM, x, y, x + UNIT_SIDE_UM, y + UNIT_SIDE_UM)
                for vx in (0.91, UNIT_SIDE_UM - 1.33):
                    drawing.box(VMIM, x + vx, y + UNIT_SIDE_UM / 2 - 0.21, x + vx + 0.42, y + UNIT_SIDE_UM / 2 + 0.21)
            pad(drawing, x, y)
    if count > 1:
        middle = UNIT_SIDE_UM / 2
        for row in range(count):
            drawing.box(TOPMETAL1, PAD_INSET, row * PITCH + middle - 0.82, span - PAD_INSET, row * PITCH + middle + 0.82)
        drawing.box(TOPMETAL1, middle - 0.82, PAD_INSET, middle + 0.82, span - PAD_INSET)

    # substrate tie well away from the plate
    drawing.ptap(span + 8.0, -PLATE_MARGIN)
    drawing.label(TOPMETAL1, "top", UNIT_SIDE_UM / 2, UNIT_SIDE_UM / 2)
    drawing.cell.add(gdstk.Label("bot", (-PLATE_MARGIN + 0.2, -PLATE_MARGIN + 0.2), layer=67, texttype=25))
    drawing.label((8, 0), "vss", span + 8.39, -PLATE_MARGIN + 0.39)
    units = count * count if with_mim else 0
    devices = "".join(f"XC{index} top bot cap_cmim w={UNIT_SIDE_UM}u l={UNIT_SIDE_UM}u\n" for index in range(units))
    schematic = f".subckt {name} top bot vss\n{devices}.ends\n"
    return drawing.cell, schematic


def substrate_ff(netlist, net="top", substrate="vss"):
    """Sum of the extracted capacitors between net and the substrate."""
    total, found = 0.0, False
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "Cc" and {fields[1].lower(), fields[2].lower()} == {net, substrate}:
            value = re.fullmatch(r"([0-9.eE+-]+)([fap]?)[fF]?", fields[3])
            if not value:
                raise ValueError(f"unreadable capacitor value {fields[3]!r}")
            total += float(value.group(1)) * {"": 1e15, "p": 1e3, "f": 1.0, "a": 1e-3}[value.group(2)]
            found = True
    if not found:
        raise ValueError(f"no capacitor between {net} and {substrate}")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", type=int, nargs="+", default=list(SIZES))
    arguments = parser.parse_args()
    folder = ROOT / "build/mim"
    folder.mkdir(parents=True, exist_ok=True)
    cells = {"mim_unit": (1, True), "mim_metal": (1, False)}
    cells.update({f"mim_array{count}": (count, True) for count in arguments.sizes})
    for name, (count, with_mim) in cells.items():
        cell, schematic = array(name, count, with_mim)
        library = gdstk.Library("mim", unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(folder / f"{name}.gds")
        (folder / f"{name}.spice").write_text(schematic)
    configuration = folder / "mim.toml"
    configuration.write_text(CONFIGURATION.format(cells=", ".join(f'"{name}"' for name in cells)))
    done = subprocess.run(["signoff", "extract", str(configuration.relative_to(ROOT)), *cells], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"mim_extraction: signoff extract failed\n{done.stdout}\n{done.stderr}")
    print("| cell | units | top plate to substrate (fF) |")
    print("|---|---|---|")
    for name, (count, with_mim) in cells.items():
        netlist = (ROOT / f"build/extracted/{name}.spice").read_text()
        print(f"| {name} | {count * count if with_mim else 0} | {substrate_ff(netlist):.3f} |")


if __name__ == "__main__":
    main()
