import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"


def write(path, shapes):
    cell = gdstk.Cell("case")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return str(path)


def violations(path):
    return rules.check(path)[1]


def tie(x, y):
    return [((1, 0), x, y, x + 0.78, y + 0.78), ((14, 0), x - 0.03, y - 0.03, x + 0.81, y + 0.81)]


# LATCH-UP TIE DISTANCE

@pytest.mark.parametrize("reach, count", [(19.5, 0), (20.5, 1)])
def test_n_plus_against_tie_distance(tmp_path, reach, count):
    shapes = tie(0, 0) + [((1, 0), 0.78 + reach - 0.3, 0, 0.78 + reach, 0.78)]
    assert len(violations(write(tmp_path / "case.gds", shapes))) == count


def test_far_part_of_a_long_n_plus_is_flagged(tmp_path):
    shapes = tie(0, 0) + [((1, 0), 2.0, 0, 25.0, 0.5)]
    found = violations(write(tmp_path / "case.gds", shapes))
    assert len(found) == 1 and found[0].startswith("LU.b: N+ at (20.")


def test_n_plus_in_a_well_needs_no_tie(tmp_path):
    shapes = tie(0, 0) + [((1, 0), 40, 0, 41, 1), ((31, 0), 39, -1, 42, 2)]
    assert violations(write(tmp_path / "case.gds", shapes)) == []


def test_tie_inside_a_well_does_not_count(tmp_path):
    shapes = tie(0, 0) + [((31, 0), -1, -1, 2, 2), ((1, 0), 3.0, 0, 4.0, 1.0)]
    assert len(violations(write(tmp_path / "case.gds", shapes))) == 1


# WIDE-LINE SPACING

def pair(layer, width, space, run, length=None):
    """A wide line and a narrow neighbour beside it along a common run."""
    length = length or run + 2
    return [(layer, 0, 0, length, width), (layer, 1, width + space, 1 + run, width + space + 0.2)]


@pytest.mark.parametrize("layer, width, space, count", [
    ((8, 0), 0.35, 0.20, 1), ((8, 0), 0.35, 0.23, 0), ((8, 0), 0.25, 0.20, 0),
    ((10, 0), 0.45, 0.22, 1), ((10, 0), 0.45, 0.25, 0), ((10, 0), 0.35, 0.22, 0),
    ((67, 0), 0.45, 0.22, 1), ((67, 0), 0.45, 0.25, 0),
])
def test_wide_line_space(tmp_path, layer, width, space, count):
    assert len(violations(write(tmp_path / "case.gds", pair(layer, width, space, 2.0)))) == count


@pytest.mark.parametrize("run, count", [(0.8, 0), (1.5, 1)])
def test_short_run_is_exempt(tmp_path, run, count):
    assert len(violations(write(tmp_path / "case.gds", pair((30, 0), 0.5, 0.2, run)))) == count


@pytest.mark.parametrize("width, space, run, count", [
    (11, 0.5, 11, 1), (11, 0.65, 11, 0), (9, 0.5, 11, 0), (11, 0.5, 9, 0),
])
def test_very_wide_line_space(tmp_path, width, space, run, count):
    assert len(violations(write(tmp_path / "case.gds", pair((50, 0), width, space, run)))) == count


@pytest.mark.parametrize("width, space, run, count", [
    (6, 4.8, 55, 1), (6, 5.2, 55, 0), (4, 4.8, 55, 0), (6, 4.8, 45, 0),
])
def test_top_metal2_space(tmp_path, width, space, run, count):
    assert len(violations(write(tmp_path / "case.gds", pair((134, 0), width, space, run)))) == count


def test_both_orders_are_found(tmp_path):
    shapes = [((8, 0), 0, 0.55, 4, 0.75), ((8, 0), 0, 0.95, 4, 1.35)]
    assert len(violations(write(tmp_path / "case.gds", shapes))) == 1
    shapes = [((8, 0), 0, 0.95, 4, 1.15), ((8, 0), 0, 0.35, 4, 0.75)]
    assert len(violations(write(tmp_path / "case.gds", shapes))) == 1


def test_one_polygon_has_no_space_to_itself(tmp_path):
    shapes = [((8, 0), 0, 0, 4, 0.5), ((8, 0), 0, 0.5, 0.2, 2.0)]
    assert violations(write(tmp_path / "case.gds", shapes)) == []


# BAD INPUT

def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0 and "can't read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0 and "can't read" in result.stderr


def test_clean_case_passes_and_violation_exits_nonzero(tmp_path):
    clean = write(tmp_path / "clean.gds", pair((8, 0), 0.35, 0.25, 2.0))
    dirty = write(tmp_path / "dirty.gds", pair((8, 0), 0.35, 0.20, 2.0))
    assert subprocess.run([sys.executable, str(SCRIPT), clean], capture_output=True).returncode == 0
    assert subprocess.run([sys.executable, str(SCRIPT), dirty], capture_output=True).returncode == 1
