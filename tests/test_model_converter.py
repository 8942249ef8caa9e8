import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import converter  # noqa: E402
from model.converter import Parameters  # noqa: E402

LSB = 1.8 / 256
SINGLE_BIT_CODES = [128, 64, 32, 16, 8, 4, 2, 1]
MIRROR_CODES = [192, 224, 240, 248, 252, 254, 255]


def moved_transitions(parameters):
    ideal = Parameters()
    return np.array([(converter.transition(parameters, code) - converter.transition(ideal, code)) / LSB
                     for code in range(1, 256)])


def weights_with(changes):
    weights = converter.UNITS.copy()
    for name, change in changes.items():
        weights[converter.half_index(name)] += change
    return weights


# IDEAL CONVERTER

def test_ideal_codes_are_floor_of_input():
    inputs = (np.arange(-128, 128) + 0.37) * LSB
    assert np.array_equal(converter.convert(inputs, Parameters()), np.arange(256))


def test_codes_clip_at_both_ends():
    assert list(converter.convert([-1.0, 1.0], Parameters())) == [0, 255]


def test_ideal_transitions_sit_at_their_codes():
    ideal = Parameters()
    found = [converter.transition(ideal, code) / LSB for code in range(1, 256)]
    assert found == pytest.approx(np.arange(1, 256) - 128, abs=1e-9)


def test_test_mode_returns_the_raw_decision_either_side_of_the_transition():
    ideal = Parameters()
    for code in SINGLE_BIT_CODES + MIRROR_CODES + [96, 3]:
        below, above = (code - 128 - 0.5) * LSB, (code - 128 + 0.5) * LSB
        assert list(converter.convert([below, above], ideal, test_code=code)) == [0, 1], code


# SWITCHING SEQUENCE

def test_msb_step_moves_the_lower_side_up_by_half_the_reference():
    state_p, state_n = converter.TRACK[None, :].copy(), converter.TRACK[None, :].copy()
    converter._apply_step(7, np.array([True]), state_p, state_n, np.ones(1, dtype=bool))
    top_p, top_n = converter.top_plates(0.0, Parameters(), state_p, state_n, 0.6)
    assert (top_p[0], top_n[0]) == pytest.approx((0.6, 0.6 + 0.45))


def test_offset_follows_the_common_mode_of_each_decision():
    # Trip point 0 at 0.6 V rising to 2 LSB at 0.8 V. D7 sees 0.6 V, the decision after the
    # one-sided step 0.825 V, and the one after C6 steps down 0.7125 V.
    shifted = Parameters(offset_common_modes=(0.6, 0.8), offsets=(0.0, 2 * LSB))
    moved = moved_transitions(shifted)
    assert moved[128 - 1] == pytest.approx(0)
    assert moved[64 - 1] == pytest.approx(2)
    assert moved[192 - 1] == pytest.approx(2)
    assert moved[32 - 1] == pytest.approx(1.125)


def test_comparator_noise_spreads_decisions_at_the_transition():
    noisy = Parameters(comparator_noise=0.5 * LSB)
    codes = converter.convert(np.full(4000, 0.0), noisy, rng=np.random.default_rng(3))
    assert set(codes) <= {126, 127, 128, 129}
    assert 0.4 < np.mean(codes >= 128) < 0.6


# PER-HALF ERRORS THE FIFTEEN CODES MISS

def test_compensating_pair_in_the_one_sided_group_moves_125_transitions():
    moved = moved_transitions(Parameters(weights_p=weights_with({"6b": -1, "5a": +1})))
    hit = set(np.flatnonzero(np.abs(moved) > 0.5) + 1)
    assert len(hit) == 125
    assert not hit & set(SINGLE_BIT_CODES + MIRROR_CODES)


def test_compensating_pair_on_side_n_moves_56_transitions():
    moved = moved_transitions(Parameters(weights_n=weights_with({"3a": +1.5, "1a": -1.5})))
    hit = set(np.flatnonzero(np.abs(moved) > 0.5) + 1)
    assert len(hit) == 56
    assert not hit & set(SINGLE_BIT_CODES + MIRROR_CODES)


def test_every_single_half_error_moves_one_of_fifteen_codes():
    for side in ("p", "n"):
        for name in converter.HALVES:
            for change in (-1.5, 1.5):
                weights = weights_with({name: change})
                parameters = Parameters(**{f"weights_{side}": weights})
                moved = moved_transitions(parameters)
                hit = set(np.flatnonzero(np.abs(moved) > 0.5) + 1)
                assert hit & set(SINGLE_BIT_CODES + MIRROR_CODES), (side, name, change)


def test_heavy_half_on_p_moves_its_transition_down():
    # P's C1b one LSB heavy: the transition into code 1 comes one LSB early
    moved = moved_transitions(Parameters(weights_p=weights_with({"1b": +1})))
    assert moved[0] == pytest.approx(-1)


# SAMPLING

def test_distortion_terms_and_their_signs():
    held = converter.sample([0.5, -0.5], Parameters(distortion=(0.001, 0.99, 0.02, 1e-10, 0.0)), slope=[1e7, 1e7])
    assert held == pytest.approx([0.001 + 0.495 + 0.0025 + 0.001, 0.001 - 0.495 - 0.0025 + 0.001])


def test_parameters_refuse_bad_input():
    with pytest.raises(ValueError):
        Parameters(weights_p=np.ones(12))
    with pytest.raises(ValueError):
        Parameters(weights_n=np.full(13, np.nan))
    with pytest.raises(ValueError):
        Parameters(offset_common_modes=(0.8, 0.6), offsets=(0, 0))
    with pytest.raises(ValueError):
        converter.convert([0.0], Parameters(), test_code=256)
