import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mim_extraction  # noqa: E402

NETLIST = """.subckt mim_array3 top bot vss
X0 top bot cap_cmim l=3.5u w=3.5u
Cw0 bot top 3.6e-15
Cw1 bot vss 3.2e-15
Cw2 top vss 1.8e-15
Cw3 vss top 0.2f
.ends mim_array3
"""


def test_sums_both_orders_and_units():
    assert mim_extraction.substrate_ff(NETLIST) == pytest.approx(2.0)


def test_plate_to_plate_is_not_counted():
    assert mim_extraction.substrate_ff(NETLIST, net="bot") == pytest.approx(3.2)


def test_missing_capacitor_fails():
    with pytest.raises(ValueError):
        mim_extraction.substrate_ff(NETLIST.replace("Cw2 top vss", "Cw2 top bot").replace("Cw3 vss top", "Cw3 vss bot"))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        mim_extraction.substrate_ff(NETLIST.replace("1.8e-15", "1.8xx"))


def test_array_schematic_has_every_unit():
    _, schematic = mim_extraction.array("mim_array3", 3)
    assert schematic.count("cap_cmim") == 9
    _, bare = mim_extraction.array("mim_metal", 1, with_mim=False)
    assert "cap_cmim" not in bare
