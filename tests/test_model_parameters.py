import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import converter, parameters, records  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

LSB = 1.8 / 256


def dac_text(weights_p, weights_n, capacitance=2.5e-12, coupling=(1e-6, -2e-6)):
    """What the DAC deck prints for the given half weights: each run adds one more half at vref."""
    lines = []
    for side, weights in (("p", weights_p), ("n", weights_n)):
        shares = np.concatenate([[1e-9], 1e-9 + np.cumsum(weights) / 128])
        for control, share in zip(range(14, 0, -1), shares):
            lines.append(f"vref_share_{side}_{control} = {share:.9g}")
    lines += [f"top_cap_p = {capacitance}", f"top_cap_n = {capacitance}",
              f"coupling_vdda = {coupling[0]}", f"coupling_vddd = {coupling[1]}"]
    return "\n".join(lines) + "\n"


def comparator_text(offsets=(-0.004, -0.0035, -0.002), noises=(4e-4, 5e-4, 5.5e-4)):
    lines = ["offset_common_modes = 0.55 0.7 0.875"]
    lines += [f"offset_v_{k} = {value}" for k, value in enumerate(offsets)]
    lines += [f"noise_v_{k} = {value}" for k, value in enumerate(noises)]
    return "\n".join(lines) + "\n"


def bootstrap_text(coefficients=(1e-4, 0.999, -0.002, -6e-10, 1e-11)):
    times = 58.4e-9 + 100e-9 * np.arange(parameters.FRAMES)
    phase = 2 * np.pi * parameters.SINE_FREQUENCY * times
    v = parameters.SINE_AMPLITUDE * np.sin(phase)
    s = parameters.SINE_AMPLITUDE * 2 * np.pi * parameters.SINE_FREQUENCY * np.cos(phase)
    a0, a1, a3, b1, b3 = coefficients
    held = a0 + a1 * v + a3 * v ** 3 + b1 * s + b3 * v ** 2 * s
    lines = [f"sample_time_{k} = {time:.12g}" for k, time in enumerate(times)]
    lines += [f"held_{k} = {value:.12g}" for k, value in enumerate(held)]
    return "\n".join(lines) + "\n"


def texts(**changes):
    weights = converter.UNITS.copy()
    result = {"model_dac": dac_text(weights, weights), "model_comparator": comparator_text(),
              "model_bootstrap": bootstrap_text()}
    result.update(changes)
    return result


# READING THE DECKS

def test_read_values_refuses_missing_repeated_and_garbled():
    assert parameters.read_values("a = 1.5\nb = -2e-3\n", ["a", "b"], "deck") == {"a": 1.5, "b": -0.002}
    with pytest.raises(ParameterError):
        parameters.read_values("a = 1.5\n", ["a", "b"], "deck")
    with pytest.raises(ParameterError):
        parameters.read_values("a = 1.5\na = 1.6\n", ["a"], "deck")
    with pytest.raises(ParameterError):
        parameters.read_values("a = \n", ["a"], "deck")
    with pytest.raises(ParameterError):
        parameters.read_values("a = nan\n", ["a"], "deck")


def test_half_weights_of_each_side_come_back():
    weights_p = converter.UNITS * (1 + 0.01 * np.arange(13) / 13)
    weights_n = converter.UNITS[::-1].copy()
    got_p, got_n, capacitances, coupling = parameters.dac_parameters(dac_text(weights_p, weights_n))
    assert got_p == pytest.approx(weights_p, abs=1e-6)
    assert got_n == pytest.approx(weights_n, abs=1e-6)
    assert capacitances == (2.5e-12, 2.5e-12)
    assert coupling == pytest.approx(-1e-6)


def test_runs_out_of_order_fail():
    shuffled = dac_text(converter.UNITS, converter.UNITS).replace("vref_share_p_13", "vref_share_p_x").replace(
        "vref_share_p_12", "vref_share_p_13").replace("vref_share_p_x", "vref_share_p_12")
    with pytest.raises(ParameterError):
        parameters.dac_parameters(shuffled)


@pytest.mark.parametrize("noises", [(4e-4, 6e-4, 5e-4), (6e-4, 4e-4, 5e-4), (5e-4, 4e-4, 6e-4)])
def test_comparator_noise_is_the_largest_estimate(noises):
    common_modes, offsets, noise = parameters.comparator_parameters(comparator_text(noises=noises))
    assert common_modes == (0.55, 0.7, 0.875)
    assert offsets == (-0.004, -0.0035, -0.002)
    assert noise == 6e-4


def test_trip_point_at_the_end_of_the_search_fails():
    with pytest.raises(ParameterError):
        parameters.comparator_parameters(comparator_text(offsets=(0.0511, 0.0, 0.0)))
    with pytest.raises(ParameterError):
        parameters.comparator_parameters(comparator_text().replace("noise_v_2", "noise_2"))


def test_distortion_fit_recovers_its_terms():
    coefficients = (1e-4, 0.999, -0.002, -6e-10, 1e-11)
    assert parameters.bootstrap_parameters(bootstrap_text(coefficients)) == pytest.approx(coefficients, rel=1e-4, abs=1e-15)
    with pytest.raises(ParameterError):
        parameters.distortion_fit([1e-8, 2e-8], [0.1, 0.2])


def test_build_turns_capacitance_into_ktc_noise_and_offsets_into_trip_points():
    model, table = parameters.build(texts(), temperature=300.0)
    assert model.sampled_noise == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 2.5e-12))
    assert table["ktc_noise_mv"] == pytest.approx(0.05756, abs=1e-4)
    assert model.offset(0.55) == pytest.approx(-0.004)
    assert model.offset(0.7875) == pytest.approx(-0.00275)
    assert table["offset_0875_mv"] == pytest.approx(-2.0)
    assert table["gain_error_p_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_a_deck_that_ngspice_refuses_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "broken.sp").write_text("broken\nR1 a 0 1k\nXmissing a 0 nosuchcell\n.op\n.end\n")
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    monkeypatch.setattr(parameters, "ROOT", tmp_path)
    with pytest.raises(ParameterError):
        parameters.run_deck("broken", tmp_path, tmp_path / "header.sp", tmp_path / "cells.sp")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_a_part_of_a_deck_runs_alone(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "parts.sp").write_text(
        "parts\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nif $?first\n  echo \"first_ran = 1\"\nend\n"
        "if $?second\n  echo \"second_ran = 2\"\nend\n.endc\n.end\n")
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    monkeypatch.setattr(parameters, "ROOT", tmp_path)
    text = parameters.run_deck("parts", tmp_path, tmp_path / "header.sp", tmp_path / "cells.sp", "second")
    assert "second_ran = 2" in text and "first_ran" not in text
    assert (tmp_path / "parts_second.log").is_file()
    both = parameters.run_deck("parts", tmp_path, tmp_path / "header.sp", tmp_path / "cells.sp")
    assert "first_ran" not in both and "second_ran" not in both


def test_the_dac_deck_is_split_into_two_parts():
    parts = [part for name, part in parameters.RUNS if name == "model_dac"]
    assert sorted(parts) == ["lower_halves", "upper_halves"]
    assert {name for name, _ in parameters.RUNS} == set(parameters.DECKS)


# RECORDS

def test_ideal_converter_figures():
    ideal = converter.Parameters()
    assert records.sine_sndr(ideal, records.NYQUIST_CYCLES, 1) == pytest.approx(48.9, abs=0.4)
    assert records.ramp_figures(ideal, 1) == {"dnl_max_lsb": 0.0, "inl_max_lsb": 0.0, "missing_codes": 0}


def test_a_light_half_shows_in_dnl_and_sndr():
    weights = converter.UNITS.copy()
    weights[converter.half_index("6b")] -= 0.5          # half a unit short on side P
    light = converter.Parameters(weights_p=weights)
    ramp = records.ramp_figures(light, 1)
    assert ramp["dnl_max_lsb"] == pytest.approx(0.5, abs=0.02)
    assert ramp["missing_codes"] == 0
    swapped = converter.UNITS.copy()
    swapped[converter.half_index("2b")], swapped[converter.half_index("1a")] = 1, 2
    assert records.ramp_figures(converter.Parameters(weights_p=swapped, weights_n=swapped), 1)["missing_codes"] > 0


def test_ripple_reaches_decisions_through_the_coupling():
    coupled = converter.Parameters(supply_coupling=0.01)
    sample_times = np.array([0.0, 180e-9])
    disturbance = records.supply_disturbance(coupled, sample_times)
    assert disturbance.shape == (2, 8)
    assert disturbance[0] == pytest.approx(np.zeros(8))                 # the square stays high over frame 0
    assert disturbance[1, -1] == pytest.approx(-0.01 * records.RIPPLE)  # and falls during frame 1


def test_logs_of_a_run_join_the_parts_of_a_deck(tmp_path):
    for name, part in parameters.RUNS:
        (tmp_path / f"{parameters.log_stem(name, part)}.log").write_text(f"{name} {part}\n")
    texts = parameters.read_logs(tmp_path)
    assert texts["model_dac"] == "model_dac upper_halves\nmodel_dac lower_halves\n"
    assert texts["model_comparator"] == "model_comparator offset_search\nmodel_comparator noise_estimate\n"
    assert texts["model_bootstrap"] == "model_bootstrap None\n"
    (tmp_path / "model_dac_lower_halves.log").unlink()
    with pytest.raises(OSError):
        parameters.read_logs(tmp_path)
