import re
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spice"))
sys.path.insert(0, str(ROOT / "layout"))
import make_cdac  # noqa: E402
import wica_cdac  # noqa: E402

COLUMNS, ROWS = wica_cdac.COLUMNS, wica_cdac.ROWS


def test_every_half_has_its_units():
    counts = Counter(wica_cdac.placement().values())
    expected = {half: units for half, units, *_ in make_cdac.HALVES}
    expected["0b"] = 1
    assert counts == expected


def test_halves_are_point_symmetric():
    sites = wica_cdac.placement()
    singles = {half for half, count in Counter(sites.values()).items() if count == 1}
    for (column, row), half in sites.items():
        if half not in singles:
            assert sites[COLUMNS - 1 - column, ROWS - 1 - row] == half


def test_centroid_of_every_pair_half_is_the_centre():
    sites = wica_cdac.placement()
    for half in {half for half in sites.values() if half[0] not in "01"}:
        places = [place for place, name in sites.items() if name == half]
        assert sum(c for c, _ in places) / len(places) == pytest.approx((COLUMNS - 1) / 2)
        assert sum(r for _, r in places) / len(places) == pytest.approx((ROWS - 1) / 2)


def test_both_msb_halves_have_equal_edge_units():
    sites = wica_cdac.placement()
    edge = Counter(half for (column, _), half in sites.items() if column in (0, COLUMNS - 1))
    assert edge["6a"] == edge["6b"] == ROWS


@pytest.fixture(scope="module")
def cell():
    return wica_cdac.draw()


def mims(cell):
    return sorted(round(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0], 3)
                  for polygon in cell.polygons if (polygon.layer, polygon.datatype) == wica_cdac.MIM)


def test_drawn_capacitors_match_the_schematic(cell):
    sides = Counter(mims(cell))
    dummies = 2 * (COLUMNS + 2) + 2 * ROWS
    assert sides == {make_cdac.UNIT_SIDE_UM: 127 + dummies}
    assert make_cdac.TRIM_SIDE_UM is None
    assert "XC0b" not in make_cdac.netlist() and "XMN0b b0b ctl0" in make_cdac.netlist()


def test_trim_follows_its_side():
    cell = wica_cdac.draw(trim_side=2.0)
    assert Counter(mims(cell))[2.0] == 1
    plates = [polygon for polygon in wica_cdac.draw().polygons if (polygon.layer, polygon.datatype) == wica_cdac.METAL5]
    assert len(plates) == len([polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == wica_cdac.METAL5])


def test_every_port_is_labelled(cell):
    labels = {label.text for label in cell.labels}
    ports = set(make_cdac.netlist().splitlines()[1].split()[2:])
    assert labels == ports
    assert all((label.layer, label.texttype) in {(8, 25), (126, 25)} for label in cell.labels)


def test_schematic_has_no_wire_estimate():
    assert "Cest" not in make_cdac.netlist()


def test_wiring_bench_uses_the_drawn_sides():
    deck = (ROOT / "benches" / "cdac_wiring.sp").read_text()
    units = re.search(r"^XCunits \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u m=(\d+)", deck, re.M)
    assert float(units[1]) == float(units[2]) == make_cdac.UNIT_SIDE_UM and int(units[3]) == 127
    assert "XCtrim" not in deck


def test_gds_is_written(tmp_path):
    out = tmp_path / "cdac.gds"
    sys.argv = ["wica_cdac.py", "--out", str(out)]
    wica_cdac.main()
    assert gdstk.read_gds(str(out)).top_level()[0].name == "wica_cdac"
