import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wica_comparator  # noqa: E402

METAL_TEXT = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
MIRRORED = [("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"), ("A-1", "A+1"), ("B-1", "B+1"),
            ("dummy-1", "dummy+1")] + [(f"{stage}n_{kind}", f"{stage}p_{kind}") for stage in ("I1", "I2", "latch")
                                        for kind in ("p", "n")]


@pytest.fixture(scope="module")
def drawing():
    return wica_comparator.draw()


def centre(box):
    return (box[0] + box[2]) / 2


def test_pair_is_abba_with_dummies_at_the_ends(drawing):
    rows = sorted((centre(drawing.devices[name]), name[0]) for name in ("A-1", "B-1", "B+1", "A+1", "dummy-1", "dummy+1"))
    assert [kind for _, kind in rows] == ["d", "A", "B", "B", "A", "d"]


def test_pair_centroids_are_on_the_centre_line(drawing):
    for kind in "AB":
        assert centre(drawing.devices[f"{kind}-1"]) + centre(drawing.devices[f"{kind}+1"]) == pytest.approx(0)


def test_every_finger_is_the_same_island(drawing):
    sizes = {name: (round(box[2] - box[0], 6), round(box[3] - box[1], 6))
             for name, box in drawing.devices.items() if name[0] in "AB"}
    assert len(set(sizes.values())) == 1


@pytest.mark.parametrize("left,right", MIRRORED)
def test_mirror_pairs_are_mirror_images(drawing, left, right):
    x0, y0, x1, y1 = drawing.devices[left]
    assert drawing.devices[right] == pytest.approx((-x1, y0, -x0, y1))


def test_tail_is_on_the_centre_line(drawing):
    assert centre(drawing.devices["M0"]) == pytest.approx(0)


def shapes(drawing, net, skip=()):
    return Counter((layer, round(x1 - x0, 3), round(y1 - y0, 3))
                   for layer, x0, y0, x1, y1 in drawing.nets[net] if layer not in skip)


def test_sa_nets_carry_equal_wiring(drawing):
    assert shapes(drawing, "sa_n") == shapes(drawing, "sa_p")


def length(drawing, net, layer):
    return sum(max(x1 - x0, y1 - y0) for shape_layer, x0, y0, x1, y1 in drawing.nets[net] if shape_layer == layer)


def test_di_nets_carry_equal_wiring_but_the_bus_trim(drawing):
    others = {wica_comparator.METAL2, wica_comparator.METAL3}
    assert shapes(drawing, "di_n", skip=others) == shapes(drawing, "di_p", skip=others)
    metal2 = length(drawing, "di_p", wica_comparator.METAL2) - length(drawing, "di_n", wica_comparator.METAL2)
    assert 0 < metal2 < wica_comparator.BUS_N - wica_comparator.BUS_P
    metal3 = length(drawing, "di_n", wica_comparator.METAL3) - length(drawing, "di_p", wica_comparator.METAL3)
    assert metal3 == pytest.approx(2 * wica_comparator.BUS_TRIM)


def test_each_side_holds_its_own_di_on_the_upper_track(drawing):
    upper = {}
    for net in ("di_n", "di_p"):
        for layer, x0, y0, x1, y1 in drawing.nets[net]:
            if layer == wica_comparator.METAL3 and (y0 + y1) / 2 == pytest.approx(wica_comparator.BUS_N):
                upper[net] = (x0 + x1) / 2
    assert upper["di_n"] < 0 < upper["di_p"]


def labels(drawing):
    return {label.text: label for label in drawing.cell.labels}


def test_labels_lie_on_their_metal(drawing):
    polygons = drawing.cell.polygons
    for text, label in labels(drawing).items():
        metal = METAL_TEXT[label.layer, label.texttype]
        on = [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == metal
              and polygon.contain(label.origin)]
        assert on, text


def test_ports_are_labelled_in_the_schematics_order():
    subckt = (ROOT / "spice" / "wica_comparator.spice").read_text().splitlines()[0].split()
    ports = subckt[2:]
    assert set(ports) <= set(labels(wica_comparator.draw()))
    for config in ("wica_comparator.toml", "wica.toml"):
        cells = tomllib.loads((ROOT / "signoff" / config).read_text())["cell"]
        entry = next(cell for cell in cells if cell["name"] == "wica_comparator")
        assert entry["ports"].split() == ports


def test_probed_nets_are_labelled(drawing):
    probed = set()
    for deck in (ROOT / "benches").iterdir():
        if deck.suffix in {".sp", ".py", ".spice"}:
            probed |= set(re.findall(r"xcomp\.(\w+)", deck.read_text()))
    assert {"sa_p", "sa_n", "di_p"} <= probed
    assert probed | {"di_n"} <= set(labels(drawing))


def test_clock_enters_on_the_centre_line(drawing):
    assert labels(drawing)["clk"].origin[0] == pytest.approx(0)


def test_gds_is_written(tmp_path):
    out = tmp_path / "comparator.gds"
    sys.argv = ["wica_comparator.py", "--out", str(out)]
    wica_comparator.main()
    assert gdstk.read_gds(str(out)).top_level()[0].name == "wica_comparator"
