import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wells  # noqa: E402
import wica_bootstrap  # noqa: E402

SCRIPT = ROOT / "layout" / "wells.py"
NWELL, ACTIV, CONT = wica_bootstrap.NWELL, wica_bootstrap.ACTIV, wica_bootstrap.CONT


def write(path, cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return str(path)


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


def inside(point, box):
    return box[0] < point[0] < box[2] and box[1] < point[1] < box[3]


@pytest.fixture()
def drawn():
    return wica_bootstrap.draw()


def faults(tmp_path, cell):
    return wells.check(write(tmp_path / "case.gds", cell))


# GOOD CELL

def test_drawn_switch_passes(tmp_path, drawn):
    name, count, found = faults(tmp_path, drawn[0])
    assert (name, count, found) == ("wica_bootstrap", 2, [])


# FAULTS THAT DRC AND LVS PASS

def test_ring_gap_is_found(tmp_path, drawn):
    cell, rings = drawn
    left, bottom, _, top = rings["cbot"]
    middle = (bottom + top) / 2
    slot = gdstk.rectangle((left - 0.1, middle - 0.3), (left + wica_bootstrap.RING + 0.1, middle + 0.3))
    cut = gdstk.boolean(shapes(cell, NWELL), slot, "not", layer=NWELL[0], datatype=NWELL[1])
    cell.remove(*shapes(cell, NWELL))
    cell.add(*cut)
    found = faults(tmp_path, cell)[2]
    assert len(found) == 1 and found[0].startswith("ring gap")


def test_floating_ring_is_found(tmp_path, drawn):
    cell, rings = drawn
    outer = rings["mid"]
    hole = (outer[0] + wica_bootstrap.RING, outer[1] + wica_bootstrap.RING,
            outer[2] - wica_bootstrap.RING, outer[3] - wica_bootstrap.RING)
    on_ring = [contact for contact in shapes(cell, CONT) if inside(centre(contact), outer) and not inside(centre(contact), hole)]
    assert on_ring
    cell.remove(*on_ring)
    found = faults(tmp_path, cell)[2]
    assert len(found) == 1 and "not tied to vdd" in found[0]


def test_missing_substrate_tie_is_found(tmp_path, drawn):
    cell, rings = drawn
    ties = [activ for activ in shapes(cell, ACTIV)
            if abs(activ.area() - 0.78 * 0.78) < 1e-6 and not any(inside(centre(activ), ring) for ring in rings.values())]
    assert len(ties) == 3
    cell.remove(*ties)
    found = faults(tmp_path, cell)[2]
    assert len(found) == 2 and all("no contacted substrate tie" in line for line in found)


def test_well_tap_without_contacts_is_found(tmp_path, drawn):
    cell, rings = drawn
    outer = rings["cbot"]
    hole = (outer[0] + wica_bootstrap.RING, outer[1] + wica_bootstrap.RING,
            outer[2] - wica_bootstrap.RING, outer[3] - wica_bootstrap.RING)
    taps = [activ for activ in shapes(cell, ACTIV) if abs(activ.area() - 0.78 * 0.78) < 1e-6 and inside(centre(activ), hole)]
    assert len(taps) == 1
    cell.remove(*[contact for contact in shapes(cell, CONT) if inside(centre(contact), taps[0].bounding_box()[0] + taps[0].bounding_box()[1])])
    found = faults(tmp_path, cell)[2]
    assert len(found) == 1 and "no contacted p+ tap" in found[0]


def test_cell_without_isolated_well_fails(tmp_path, drawn):
    cell = drawn[0]
    cell.remove(*[polygon for polygon in cell.polygons if polygon.layer == 32])
    found = faults(tmp_path, cell)[2]
    assert found == ["no isolated p-well (nBuLay with an NWell ring around a hole)"]


# BAD INPUT

def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0 and "can't read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0 and "can't read" in result.stderr


def test_exit_status_follows_the_faults(tmp_path, drawn):
    good = write(tmp_path / "good.gds", drawn[0])
    assert subprocess.run([sys.executable, str(SCRIPT), good], capture_output=True).returncode == 0
    cell = drawn[0]
    cell.remove(*[contact for contact in shapes(cell, CONT)])
    bad = write(tmp_path / "bad.gds", cell)
    assert subprocess.run([sys.executable, str(SCRIPT), bad], capture_output=True).returncode == 1
