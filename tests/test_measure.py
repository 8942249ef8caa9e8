import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


# WAVEFORMS

def test_crossings_find_each_direction():
    time = np.linspace(1e-8, 0.99e-6, 9801)
    value = np.sin(2 * np.pi * 2e6 * time)
    assert measure.crossings(time, value, 0.0, True) == pytest.approx([5e-7], abs=1e-10)
    assert measure.crossings(time, value, 0.0, False) == pytest.approx([2.5e-7, 7.5e-7], abs=1e-10)


def test_read_waves_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_waves(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        measure.read_waves(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 1\n")
    with pytest.raises(MeasureError):
        measure.read_waves(short)


# CODES

def bus_waves(codes, period=100e-9):
    time = np.arange(0, len(codes) * period + period, 0.1e-9)
    columns = {"time": time, "valid": np.zeros_like(time)}
    for bit in range(8):
        columns[f"d{bit}"] = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = (index + 0.5) * period
        busy = (time >= start) & (time < start + period)
        for bit in range(8):
            columns[f"d{bit}"][busy] = 1.2 * ((code >> bit) & 1)
        columns["valid"][(time >= start + 1e-9) & (time < start + 9e-9)] = 1.2
    return columns


def test_codes_read_msb_first(tmp_path):
    waves = measure.read_waves(write_table(tmp_path / "bus.txt", bus_waves([1, 128, 200, 37])))
    bits = [f"d{bit}" for bit in range(7, -1, -1)]
    codes, _ = measure.codes_from_bus(waves, bits, "valid", 0.6)
    assert codes == [1, 128, 200, 37]
    reversed_codes, _ = measure.codes_from_bus(waves, bits[::-1], "valid", 0.6)
    assert reversed_codes == [128, 1, 19, 164]


# DECISION MARGIN

def margin_waves(resolve_after, flip_after=None, period=8e-9):
    """Firings at the falling clock edges, deciding 1, 0, 1, ... in turn.

    Each StrongARM splits after its given delay, and the decision input follows after flip_after,
    never where that is None, or at the split when flip_after is not given.
    """
    time = np.arange(0, (len(resolve_after) + 1) * period, 5e-12)
    phase = (time % period) / period
    clock = np.where(phase < 0.5, 1.2, 0.0)
    fire = np.where(phase >= 0.5, 1.2, 0.0)
    positive, negative = np.full_like(time, 1.2), np.full_like(time, 1.2)
    decision = np.zeros_like(time)
    for cycle, delay in enumerate(resolve_after):
        start = (cycle + 0.5) * period
        high = cycle % 2 == 0
        falling = negative if high else positive
        falling[(time >= start + delay) & (time < start + period / 2)] = 0.0
        follow = delay if flip_after is None else flip_after[cycle]
        if follow is not None and (flip_after is not None or delay < period / 2):
            decision[time >= start + follow] = 1.2 * high
    return {"time": time, "clk": clock, "fire": fire, "p": positive, "n": negative, "d": decision}


def test_margin_from_resolution_to_capture():
    waves = margin_waves([1.0e-9, 3.0e-9])
    margins = measure.decision_margins(waves, "clk", "fire", "p", "n", "d", 1.2, 0.6)
    assert margins == pytest.approx([3.0e-9, 1.0e-9], abs=20e-12)
    swapped = measure.decision_margins(margin_waves([3.0e-9, 1.0e-9]), "clk", "fire", "p", "n", "d", 1.2, 0.6)
    assert min(swapped) == pytest.approx(min(margins), abs=20e-12)
    assert swapped == pytest.approx([1.0e-9, 3.0e-9], abs=20e-12)


def test_margin_waits_for_the_decision_input():
    waves = margin_waves([1.0e-9, 1.0e-9], flip_after=[2.5e-9, 1.5e-9])
    margins = measure.decision_margins(waves, "clk", "fire", "p", "n", "d", 1.2, 0.6)
    assert margins == pytest.approx([1.5e-9, 2.5e-9], abs=20e-12)


def test_unresolved_decision_is_negative():
    waves = margin_waves([1.0e-9, 9.0e-9])
    margins = measure.decision_margins(waves, "clk", "fire", "p", "n", "d", 1.2, 0.6)
    assert margins[1] == pytest.approx(-4.0e-9, abs=20e-12)


def test_flip_after_the_capture_edge_is_negative():
    # StrongARM splits 0.1 ns before the capture edge, the decision input flips 0.2 ns after it
    waves = margin_waves([3.9e-9, 1.0e-9], flip_after=[4.2e-9, 1.5e-9])
    margins = measure.decision_margins(waves, "clk", "fire", "p", "n", "d", 1.2, 0.6)
    assert margins == pytest.approx([-0.2e-9, 2.5e-9], abs=20e-12)
    swapped = margin_waves([1.0e-9, 3.9e-9], flip_after=[1.5e-9, 4.2e-9])
    margins = measure.decision_margins(swapped, "clk", "fire", "p", "n", "d", 1.2, 0.6)
    assert margins == pytest.approx([2.5e-9, -0.2e-9], abs=20e-12)


def test_decision_that_never_follows_is_negative():
    # the third firing moves the decision input 0.5 ns after its split, which the held second one inherits
    waves = margin_waves([1.0e-9, 1.0e-9, 1.0e-9], flip_after=[None, None, 1.5e-9])
    margins = measure.decision_margins(waves, "clk", "fire", "p", "n", "d", 1.2, 0.6)
    assert margins == pytest.approx([-4.0e-9, 2.5e-9, 2.5e-9], abs=20e-12)


def held_waves(resolve_after, highs, flip_delay, period=8e-9):
    """Firings at the falling clock edges deciding highs in turn; the decision input follows each
    StrongARM split after flip_delay when its level changes."""
    time = np.arange(0, (len(resolve_after) + 1) * period, 5e-12)
    phase = (time % period) / period
    clock = np.where(phase < 0.5, 1.2, 0.0)
    fire = np.where(phase >= 0.5, 1.2, 0.0)
    positive, negative = np.full_like(time, 1.2), np.full_like(time, 1.2)
    decision = np.zeros_like(time)
    for cycle, (delay, high) in enumerate(zip(resolve_after, highs)):
        start = (cycle + 0.5) * period
        falling = negative if high else positive
        falling[(time >= start + delay) & (time < start + period / 2)] = 0.0
        decision[time >= start + delay + flip_delay] = 1.2 * high
    return {"time": time, "clk": clock, "fire": fire, "p": positive, "n": negative, "d": decision}


def test_held_decision_reaches_the_port_as_late_as_a_moved_one():
    # 1, 1, 0: the second firing leaves the decision input high, resolved 2 ns after firing
    waves = held_waves([1.0e-9, 2.0e-9, 1.0e-9], [True, True, False], 0.3e-9)
    margins = measure.decision_margins(waves, "clk", "fire", "p", "n", "d", 1.2, 0.6)
    assert margins == pytest.approx([2.7e-9, 1.7e-9, 2.7e-9], abs=20e-12)
    reversed_order = held_waves([1.0e-9, 1.0e-9, 2.0e-9], [False, True, True], 0.3e-9)
    margins = measure.decision_margins(reversed_order, "clk", "fire", "p", "n", "d", 1.2, 0.6)
    assert margins == pytest.approx([4.0e-9 - 1.0e-9 - 0.3e-9, 2.7e-9, 1.7e-9], abs=20e-12)


def test_held_decision_takes_the_slowest_port_delay():
    def run(first, second):
        waves = margin_waves([1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9], flip_after=[first, second, None, None])
        return measure.decision_margins(waves, "clk", "fire", "p", "n", "d", 1.2, 0.6)
    # firings 0 and 1 move the input after 0.2 ns and 0.6 ns; firing 3 (low) is held, firing 2 is wrong
    for first, second in ((1.2e-9, 1.6e-9), (1.6e-9, 1.2e-9)):
        margins = run(first, second)
        assert margins[3] == pytest.approx(4.0e-9 - 1.0e-9 - 0.6e-9, abs=20e-12)


def test_run_whose_decision_never_moves_fails():
    waves = held_waves([1.0e-9, 1.0e-9], [False, False], 0.3e-9)
    with pytest.raises(MeasureError):
        measure.decision_margins(waves, "clk", "fire", "p", "n", "d", 1.2, 0.6)


def test_margin_needs_a_firing():
    waves = margin_waves([1.0e-9])
    waves["fire"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        measure.decision_margins(waves, "clk", "fire", "p", "n", "d", 1.2, 0.6)


# SAMPLING EDGE

def edge_waves(delays, frame=100e-9):
    """Frames that track from 10 to 35 ns, fire the comparator after each delay and again at 50 ns."""
    time = np.arange(0, len(delays) * frame, 1e-12)
    offset = time % frame
    index = (time // frame).astype(int)
    sample = np.where((offset >= 10e-9) & (offset < 35e-9), 1.2, 0.0)
    first = 35e-9 + np.asarray(delays)[index]
    comp_clk = np.where(((offset >= first) & (offset < 45e-9)) | ((offset >= 50e-9) & (offset < 54e-9)), 1.2, 0.0)
    return {"time": time, "sample": sample, "comp_clk": comp_clk}


def test_d7_delay_from_switch_to_comparator():
    delays = measure.d7_clock_delays(edge_waves([0.5e-9, 4.0e-9]), "sample", "comp_clk", 0.6)
    assert delays == pytest.approx([0.5e-9, 4.0e-9], abs=2e-12)
    swapped = measure.d7_clock_delays(edge_waves([4.0e-9, 0.5e-9]), "sample", "comp_clk", 0.6)
    assert swapped == pytest.approx([4.0e-9, 0.5e-9], abs=2e-12)
    assert min(swapped) == pytest.approx(min(delays), abs=2e-12)


def test_comparator_clock_before_the_switch_opens_is_negative():
    delays = measure.d7_clock_delays(edge_waves([2.0e-9, -3e-12]), "sample", "comp_clk", 0.6)
    assert delays == pytest.approx([2.0e-9, -3e-12], abs=2e-12)
    early = measure.d7_clock_delays(edge_waves([-5e-9]), "sample", "comp_clk", 0.6)
    assert early == pytest.approx([-5e-9], abs=2e-12)


def test_d7_delay_refuses_missing_edges():
    waves = edge_waves([1e-9])
    with pytest.raises(MeasureError):
        measure.d7_clock_delays(waves, "sample", "absent", 0.6)
    waves["sample"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        measure.d7_clock_delays(waves, "sample", "comp_clk", 0.6)


# SPECTRUM

def test_tone_figures_of_a_known_harmonic():
    index = np.arange(32)
    tone = np.sin(2 * np.pi * 15 * index / 32)
    third = np.sin(2 * np.pi * ((3 * 15) % 32) * index / 32)
    figures = measure.tone_figures(tone + third / 100, 15)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert measure.tone_figures(tone + third / 50, 15)["sfdr_db"] == pytest.approx(33.98, abs=0.01)


def test_tone_figures_of_an_ideal_quantiser():
    index = np.arange(4096)
    codes = np.floor(127.9 * np.sin(2 * np.pi * 2039 * index / 4096) + 128)
    assert measure.tone_figures(codes, 2039)["sndr_db"] == pytest.approx(6.02 * 8 + 1.76, abs=0.3)


def test_tone_figures_refuse_a_broken_record():
    with pytest.raises(MeasureError):
        measure.tone_figures(np.ones(32), 15)
    with pytest.raises(MeasureError):
        measure.tone_figures(np.arange(32), 16)
    with pytest.raises(MeasureError):
        measure.tone_figures([1.0, 2.0], 1)


# STATIC TRANSFER

def test_fit_line_and_offset_sign():
    inputs = np.arange(-124, 125, 16) + 0.5
    codes = np.floor(inputs - 3 + 128)
    gain, intercept, worst = measure.fit_line(inputs, codes)
    assert gain == pytest.approx(1.0, abs=1e-9)
    assert measure.input_offset(gain, intercept) == pytest.approx(3.0, abs=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)
    codes[5] += 2
    assert measure.fit_line(inputs, codes)[2] > 1.5


def test_fit_line_refuses_too_little():
    with pytest.raises(MeasureError):
        measure.fit_line([1.0, 2.0], [3.0, 4.0])
    with pytest.raises(MeasureError):
        measure.fit_line([1.0, 2.0, 3.0], [3.0, 4.0])


def test_spread_both_orders():
    assert measure.spread([130, 128, 131]) == 3
    assert measure.spread([131, 128, 130]) == 3
    with pytest.raises(MeasureError):
        measure.spread([])
