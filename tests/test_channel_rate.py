import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = channel_post.PERIOD
VDDD = 1.2
SUPPLIES = [("i(vvdda)", 1.2), ("i(vvref)", 0.9), ("i(vvddd)", 1.2)]
LSB = 2 * 0.9 / 256


def rate_waves(edges, code=86, first_frame_ma=2.0, frame_ma=1.0, shift_cycles=0, extra_cycle=None, missing=None):
    """A run with a request pulse over each given clock edge and a frame of twelve cycles after each.

    Each frame adds frame_ma to the vdda current from 3 ns after its request (first_frame_ma in the
    first frame of each rate);
    vdda, vref and vddd draw 10, 5 and 20 uA at all times.
    """
    end = 2e-9 + (edges[-1] + 1) * PERIOD
    time = np.arange(0, end, 50e-12)
    request = np.zeros_like(time)
    valid = np.zeros_like(time)
    vdda = np.full_like(time, -10e-6)
    lengths = [later - edge for edge, later in zip(edges, edges[1:])]
    for index, edge in enumerate(edges):
        start = 2e-9 + edge * PERIOD + 1e-9
        request[(time >= start) & (time < start + PERIOD)] = VDDD
        if index == len(edges) - 1:
            continue
        first = index == 0 or lengths[index] != lengths[index - 1]
        busy = start + 3e-9
        vdda[(time >= busy) & (time < busy + 12 * PERIOD)] -= (first_frame_ma if first else frame_ma) * 1e-3
        if index != missing:
            done = start + (12 + shift_cycles) * PERIOD
            valid[(time >= done) & (time < done + PERIOD)] = VDDD
    if extra_cycle is not None:
        extra = 2e-9 + extra_cycle * PERIOD + 0.5e-9
        valid[(time >= extra) & (time < extra + PERIOD)] = VDDD
    waves = {"time": time, "v(dout_valid)": valid, "v(request)": request,
             "i(vvdda)": vdda, "i(vvref)": np.full_like(time, -5e-6), "i(vvddd)": np.full_like(time, -20e-6)}
    for bit in range(8):
        waves[f"v(dout{bit})"] = np.full_like(time, VDDD * ((code >> bit) & 1))
    differential = (-41.5) * LSB
    waves["v(inp_source)"] = np.full_like(time, 0.6 + differential / 2)
    waves["v(inn_source)"] = np.full_like(time, 0.6 - differential / 2)
    return waves


STATIC_UW = 10 * 1.2 + 5 * 0.9 + 20 * 1.2
FAST_FIRST = [7, 31, 55, 175, 295]      # two periods at 5 MS/s, then two at 1 MS/s
SLOW_FIRST = [7, 127, 247, 271, 295]


@pytest.mark.parametrize("edges", [FAST_FIRST, SLOW_FIRST])
def test_power_of_known_periods_in_either_order(edges):
    figures = channel_post.rate(rate_waves(edges), VDDD, SUPPLIES)
    assert figures["power_5msps_uw"] == pytest.approx(STATIC_UW + 1000 * 1.2 * 12 / 24, rel=1e-3)
    assert figures["power_1msps_uw"] == pytest.approx(STATIC_UW + 1000 * 1.2 * 12 / 120, rel=1e-3)
    assert figures["parked_uw"] == pytest.approx(STATIC_UW, rel=1e-3)


def test_parked_power_leaves_out_the_frame():
    waves = rate_waves(FAST_FIRST)
    request = 2e-9 + 175 * PERIOD + 1e-9
    time = waves["time"]
    waves["i(vvddd)"][(time >= request + 5 * PERIOD) & (time < request + 10 * PERIOD)] -= 1e-3
    waves["i(vvddd)"][(time >= request + 20 * PERIOD) & (time < request + 30 * PERIOD)] -= 1e-3
    figures = channel_post.rate(waves, VDDD, SUPPLIES)
    assert figures["parked_uw"] == pytest.approx(STATIC_UW + 1000 * 1.2 * 10 / 107, rel=1e-3)


def test_first_period_of_each_rate_is_left_out():
    busy = channel_post.rate(rate_waves(FAST_FIRST, first_frame_ma=5.0), VDDD, SUPPLIES)
    plain = channel_post.rate(rate_waves(FAST_FIRST, first_frame_ma=1.0), VDDD, SUPPLIES)
    assert busy == pytest.approx(plain, rel=1e-9)


def test_power_is_drawn_not_delivered():
    waves = rate_waves(FAST_FIRST)
    for name, _ in SUPPLIES:
        waves[name] = -waves[name]
    assert channel_post.rate(waves, VDDD, SUPPLIES)["power_1msps_uw"] < 0


@pytest.mark.parametrize("garbled", [
    {"shift_cycles": 1}, {"extra_cycle": 100}, {"missing": 3}, {"missing": 0}, {"code": 89},
])
def test_conversions_off_request_fail(garbled):
    with pytest.raises(MeasureError):
        channel_post.rate(rate_waves(FAST_FIRST, **garbled), VDDD, SUPPLIES)


def test_codes_within_one_of_the_input_pass():
    for code in (85, 86, 87):
        channel_post.rate(rate_waves(FAST_FIRST, code=code), VDDD, SUPPLIES)


@pytest.mark.parametrize("edges", [
    [7, 31, 55, 175],            # one period at 1 MS/s, none measured
    [7, 31, 151, 271],           # one period at 5 MS/s
    [7, 31, 55, 85, 205, 325],   # a period of 30 cycles
    [7],
])
def test_request_plans_without_a_measured_period_of_each_rate_fail(edges):
    with pytest.raises(MeasureError):
        channel_post.rate(rate_waves(edges), VDDD, SUPPLIES)


def test_missing_or_garbled_inputs_fail():
    waves = rate_waves(FAST_FIRST)
    del waves["i(vvref)"]
    with pytest.raises(MeasureError):
        channel_post.rate(waves, VDDD, SUPPLIES)
    waves = rate_waves(FAST_FIRST)
    waves["v(inp_source)"][1000:] += 0.01
    with pytest.raises(MeasureError):
        channel_post.rate(waves, VDDD, SUPPLIES)
    with pytest.raises(MeasureError):
        channel_post.supply_volts({"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2"})
    with pytest.raises(MeasureError):
        channel_post.supply_volts({"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2", "SIGNOFF_VREF": "high"})
    assert channel_post.supply_volts({"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.1", "SIGNOFF_VREF": "0.9"}) == [
        ("i(vvdda)", 1.2), ("i(vvref)", 0.9), ("i(vvddd)", 1.1)]


def test_rate_waves_file_without_currents_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(request) v(dout_valid)\n0 0 0\n1e-9 1.2 0\n")
    with pytest.raises(MeasureError):
        channel_post.rate(channel_post.measure.read_waves(path), VDDD, SUPPLIES)
