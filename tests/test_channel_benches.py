import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel_dc  # noqa: E402
import channel_post  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_dc_inputs_are_code_centres_within_range():
    inputs = channel_dc.dc_inputs(16)
    assert inputs[0] == -123.5 and inputs[-1] == 123.5
    assert all(value % 1 == 0.5 for value in inputs)
    assert inputs == sorted(inputs) and len(set(inputs)) == 16


def test_steps_hold_each_level_from_its_time():
    text = channel_dc.steps([0.1, 0.7, 0.3], [0.0, 1e-6, 2e-6])
    numbers = [float(word) for word in text[4:-1].split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert np.interp(0.5e-6, times, levels) == pytest.approx(0.1)
    assert np.interp(1.5e-6, times, levels) == pytest.approx(0.7)
    assert np.interp(2.5e-6, times, levels) == pytest.approx(0.3)


def sample_waves(shift=0.0, frames=3):
    time = np.arange(0, channel_dc.cycle_time(frames, 0), 50e-12)
    sample = np.zeros_like(time)
    for frame in range(frames):
        track = (time >= channel_dc.cycle_time(frame, 0) + shift) & (time < channel_dc.cycle_time(frame, 3) + shift)
        sample[track] = 1.2
    return {"time": time, "v(xdut.sample)": sample}


def test_alignment_accepts_the_expected_frames_and_refuses_a_shift():
    channel_dc.check_alignment(sample_waves(), 3, 1.2)
    with pytest.raises(MeasureError):
        channel_dc.check_alignment(sample_waves(shift=channel_dc.PERIOD), 3, 1.2)
    with pytest.raises(MeasureError):
        channel_dc.check_alignment({"time": np.arange(3.0)}, 3, 1.2)


def test_ripple_needs_sixteen_conversions(monkeypatch):
    monkeypatch.setattr(channel_post, "channel_codes", lambda waves, vddd: ([165] * 15, []))
    with pytest.raises(MeasureError):
        channel_post.ripple({}, 1.2, 1.2)


def test_ripple_spread_of_known_codes(monkeypatch):
    codes = [165, 166, 165, 164] * 4 + [200]
    monkeypatch.setattr(channel_post, "channel_codes", lambda waves, vddd: (codes, []))
    monkeypatch.setattr(channel_post, "margin_ns", lambda waves, vdda, vddd: 2.0)
    assert channel_post.ripple({}, 1.2, 1.2)["spread_lsb"] == 2
