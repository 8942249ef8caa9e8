import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import channel_dc  # noqa: E402
import measure  # noqa: E402
from model import converter, test_codes  # noqa: E402
from model.test_codes import CodeError  # noqa: E402


def moved(case, codes=range(1, 256)):
    return test_codes.seen_by(case, codes)


# SWITCHING SEQUENCE

def test_every_ideal_transition_lies_at_its_code():
    found = [test_codes.transition(code) for code in range(1, 256)]
    assert found == pytest.approx([code - 128 for code in range(1, 256)], abs=1e-9)
    test_codes.check_sequence()


def test_halves_that_a_mirror_code_holds():
    group = ["C6b", "C5a", "C4a", "C3a", "C2a", "C1a", "C0a"]
    assert test_codes.coefficients(224) == {**{("N", half): 1 for half in group}, ("P", "C6a"): 1}
    assert test_codes.coefficients(64) == {("P", half): -1 for half in group}
    assert test_codes.coefficients(128) == {}


def test_a_wrong_sequence_fails(monkeypatch):
    step = converter._apply_step

    def no_c6_step(bit, value, state_p, state_n, rows):
        if bit != 6:
            step(bit, value, state_p, state_n, rows)

    monkeypatch.setattr(converter, "_apply_step", no_c6_step)
    with pytest.raises(CodeError):
        test_codes.check_sequence()


# ERROR CASES

def test_single_half_error_moves_its_own_transition():
    assert test_codes.shifts((("P", "C6b", 1.5),), [64, 128, 192]) == {64: -1.5, 128: 0, 192: 0}
    assert test_codes.shifts((("N", "C6b", 1.5),), [64, 128, 192]) == {64: 0, 128: 0, 192: 1.5}
    assert test_codes.shifts((("N", "C6a", -1.5),), [32]) == {32: 1.5}
    assert test_codes.shifts((("P", "C1b", 1.5),), [1, 2]) == {1: -1.5, 2: 0}


def test_pair_in_either_order_shifts_the_other_way():
    light_first = (("P", "C6b", -1.0), ("P", "C5a", 1.0))
    heavy_first = (("P", "C6b", 1.0), ("P", "C5a", -1.0))
    assert test_codes.shifts(light_first, [96]) == {96: -1.0}
    assert test_codes.shifts(heavy_first, [96]) == {96: 1.0}


def test_compensating_pairs_inside_the_one_sided_group():
    assert len(moved((("P", "C6b", -1.0), ("P", "C5a", 1.0)))) == 125
    assert len(moved((("N", "C3a", 1.5), ("N", "C1a", -1.5)))) == 56
    assert not moved((("N", "C3a", 1.5), ("N", "C1a", -1.5)), test_codes.FIFTEEN)


def test_fifteen_codes_miss_exactly_the_group_pairs():
    group = {"C6b", "C5a", "C4a", "C3a", "C2a", "C1a", "C0a"}
    missed = test_codes.unseen(test_codes.FIFTEEN)
    assert len(missed) == 2 * 7 * 6
    assert all(test_codes.compensating(case) and {case[0][1], case[1][1]} <= group for case in missed)


def test_production_codes_see_every_case():
    codes, added = test_codes.production_codes()
    assert codes[:15] == test_codes.FIFTEEN and not set(added) & set(test_codes.FIFTEEN)
    assert test_codes.unseen(codes) == []
    assert moved((("P", "C6b", -1.0), ("P", "C5a", 1.0)), added)
    assert test_codes.choose(start=list(range(1, 256))) == []


# GARBLED INPUT

@pytest.mark.parametrize("text", ["12x", "0", "256", "", "64,,-3"])
def test_garbled_codes_fail(text):
    with pytest.raises(CodeError):
        test_codes.parse_codes(text)


def test_unknown_half_fails():
    with pytest.raises(CodeError):
        test_codes.shifts((("P", "C7a", 1.5),), [64])
    with pytest.raises(CodeError):
        test_codes.shifts((("Q", "C6a", 1.5),), [64])
    with pytest.raises(CodeError):
        test_codes.transition(64, {("P", "C0b"): 1.5})


def test_command_line(capsys):
    test_codes.main(["--codes", "128 64"])
    printed = capsys.readouterr().out
    assert "codes: 128 64" in printed and "transitions (LSB): +0 -64" in printed
    assert "unseen: none" not in printed
    test_codes.main([])
    assert "unseen: none" in capsys.readouterr().out


# BENCH

def test_bench_runs_the_added_codes_only():
    added = channel_dc.added_codes()
    assert added and not set(added) & set(test_codes.FIFTEEN)


def test_bench_refuses_a_set_that_leaves_cases_unseen(monkeypatch):
    monkeypatch.setattr(test_codes, "production_codes", lambda: (test_codes.FIFTEEN, []))
    with pytest.raises(measure.MeasureError):
        channel_dc.added_codes()
