import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wica_bootstrap  # noqa: E402

DECKS = ["spice/wica.spice", "benches/bootstrap.sp", "benches/bootstrap_sfdr.sp", "benches/bootstrap_ron.sp",
         "benches/cdac.sp", "benches/model_bootstrap.sp", "benches/model_dac.sp"]


@pytest.fixture(scope="module")
def drawn():
    return wica_bootstrap.draw()


def schematic_ports():
    text = (ROOT / "spice/wica_bootstrap.spice").read_text()
    return re.search(r"^\.subckt wica_bootstrap (.*)$", text, re.M).group(1).split()


def test_every_port_is_labelled_on_metal(drawn):
    cell = drawn[0]
    labels = {label.text: (label.layer, label.texttype) for label in cell.labels}
    assert set(schematic_ports()) <= set(labels)
    assert all(kind in {(8, 25), (30, 25)} for kind in labels.values())


def test_probed_nets_are_labelled(drawn):
    labels = {label.text for label in drawn[0].labels}
    assert {"gate", "ctop", "pgate", "upper", "sample_b"} <= labels


def test_boot_capacitor_matches_the_schematic(drawn):
    text = (ROOT / "spice/wica_bootstrap.spice").read_text()
    side = float(re.search(r"^XCboot ctop cbot cap_cmim w=([\d.]+)u l=\1u", text, re.M).group(1))
    mims = [polygon.bounding_box() for polygon in drawn[0].polygons if (polygon.layer, polygon.datatype) == wica_bootstrap.MIM]
    assert len(mims) == 1
    (x0, y0), (x1, y1) = mims[0]
    assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (side, side)


@pytest.mark.parametrize("deck", DECKS)
def test_every_switch_has_the_drawn_well_junctions(drawn, deck):
    rings = drawn[1]
    sides = {net: sorted((round(x1 - x0, 2), round(y1 - y0, 2))) for net, (x0, y0, x1, y1) in rings.items()}
    text = (ROOT / deck).read_text()
    switches = re.findall(r"^X\w+ (?:\S+ ){5}(\S+) (\S+) wica_bootstrap$", text, re.M)
    assert switches
    for cbot, mid in switches:
        for net, well in (("cbot", cbot), ("mid", mid)):
            found = re.findall(rf"^X\w+ {well} \S+ \S+ isolbox l=([\d.]+)u w=([\d.]+)u$", text, re.M)
            assert len(found) == 1, (deck, well)
            assert sorted(float(value) for value in found[0]) == sides[net]
