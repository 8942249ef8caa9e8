import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import capture  # noqa: E402
import channel_dc  # noqa: E402
import channel_post  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


@pytest.mark.parametrize("count", [16, 8])
def test_dc_inputs_spread_within_their_codes(count):
    inputs = np.array(channel_dc.dc_inputs(count))
    assert inputs.size == count and np.all(np.diff(inputs) > 0)
    assert np.all(np.abs(inputs) <= 124)
    assert np.diff(inputs) == pytest.approx(np.full(count - 1, inputs[1] - inputs[0]))
    positions = np.sort((inputs % 1) * 2 * count)
    assert positions == pytest.approx(np.arange(1, 2 * count, 2))


def test_dc_fit_resolves_offset_below_half_an_lsb():
    inputs = np.array(channel_dc.dc_inputs(16))
    gain, intercept, worst = measure.fit_line(inputs, np.floor(inputs) + 128)
    assert measure.input_offset(gain, intercept) == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(1.0, abs=1e-3)
    assert worst < 0.5
    for offset in (0.3, -0.3):
        gain, intercept, _ = measure.fit_line(inputs, np.floor(inputs - offset) + 128)
        assert measure.input_offset(gain, intercept) == pytest.approx(offset, abs=0.05)
    codes = np.floor(inputs) + 128
    codes[np.argmin(inputs % 1)] += 1
    assert measure.fit_line(inputs, codes)[2] > 1.3


def test_static_figures_of_known_converters():
    inputs = np.array(channel_dc.dc_inputs(16))
    ideal = channel_dc.static_figures(inputs, np.floor(inputs) + 128)
    assert ideal["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert ideal["offset_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert ideal["code_error_lsb"] < 0.5
    shifted = channel_dc.static_figures(inputs, np.floor(1.02 * inputs - 1.4) + 128)
    assert shifted["gain_error_pct"] == pytest.approx(2.0, abs=0.2)
    assert shifted["offset_lsb"] == pytest.approx(1.4 / 1.02, abs=0.06)
    with pytest.raises(MeasureError):
        channel_dc.static_figures(inputs, np.floor(inputs)[:8])


def test_common_mode_option():
    assert channel_dc.parse_arguments(["dc"]).common_mode == 0.6
    assert channel_dc.parse_arguments(["dc", "--common-mode", "0.55"]).common_mode == 0.55
    assert channel_dc.parse_arguments(["dc", "--every-set"]).every_set
    assert not channel_dc.parse_arguments(["dc"]).every_set
    text = channel_dc.input_sources([10.0, -10.0], 0.65)
    positive = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()][1::2]
    assert positive[0] == pytest.approx(0.65 + 5 * channel_dc.LSB)
    assert positive[-1] == pytest.approx(0.65 - 5 * channel_dc.LSB)
    for wrong in (["dc", "--common-mode", "low"], ["dc", "--common-mode", "1.5"], ["dc", "--common-mode"]):
        with pytest.raises(SystemExit):
            channel_dc.parse_arguments(wrong)


def test_run_plan_judges_every_frame():
    inputs, scans, expected, gaps, demand = channel_dc.run_plan([128, 64, 255])
    count = channel_dc.DC_COUNT
    assert inputs[:count] == channel_dc.dc_inputs(count)
    assert inputs[count:] == [-1, 1, -65, -63, 126, 128]
    assert expected == [0, 1] * 3
    assert scans == [(count - 1, 128), (count + 1, 64), (count + 3, 255)]
    assert gaps == [0] * (count + 6) and demand == []
    with pytest.raises(MeasureError):
        channel_dc.run_plan([])


def test_shift_follows_the_offset_of_the_dc_codes(monkeypatch):
    inputs = np.array(channel_dc.dc_inputs(channel_dc.DC_COUNT))
    for offset in (0.8, -1.3):
        codes = list(np.floor(inputs - offset).astype(int) + 128) + [7, 9]
        monkeypatch.setattr(channel_dc, "channel_codes", lambda waves, vddd, codes=codes: (codes, []))
        assert channel_dc.dc_shift({}, 1.2) == pytest.approx(offset * channel_dc.LSB / 2, abs=0.05 * channel_dc.LSB)
    monkeypatch.setattr(channel_dc, "channel_codes", lambda waves, vddd: ([128] * 15, []))
    with pytest.raises(MeasureError):
        channel_dc.dc_shift({}, 1.2)


def test_applied_shift_is_read_once_from_the_log():
    assert channel_dc.applied_shift("x\napplied shift -0.00123\ny\n") == pytest.approx(-0.00123)
    for garbled in ("applied shift\n", "applied shift abc\n", "", "applied shift 1e-3\napplied shift 1e-3\n"):
        with pytest.raises(MeasureError):
            channel_dc.applied_shift(garbled)


def test_applied_shift_must_match_the_dc_offset():
    offset = 1.2523
    channel_dc.check_shift(float(f"{channel_dc.shift_volts(offset):.6g}"), offset)
    channel_dc.check_shift(0.0, 0.0)
    for wrong in (-channel_dc.shift_volts(offset), 2 * channel_dc.shift_volts(offset), 0.0):
        with pytest.raises(MeasureError):
            channel_dc.check_shift(wrong, offset)


def test_shift_sources_move_the_inputs_apart():
    text = channel_dc.input_sources([0.0], 0.6)
    assert "Vshift_p inp_source inp_base 0" in text and "Vshift_n inn_base inn_source 0" in text
    assert channel_dc.parse_arguments(["shift", "--waves", "dc.txt", "--vddd", "1.2"]).vddd == 1.2
    with pytest.raises(SystemExit):
        channel_dc.parse_arguments(["shift", "--vddd", "1.2"])


def test_code_sets_follow_the_run():
    names = lambda sets: [figure for figure, _ in sets]
    assert names(channel_dc.code_sets(True, "tt")) == ["test_errors", "codes_errors"]
    assert names(channel_dc.code_sets(True, "ss_hot")) == ["test_errors"]
    assert names(channel_dc.code_sets(False, "ss_hot")) == ["mirror_errors"]
    assert names(channel_dc.code_sets(False, "tt")) == ["mirror_errors"]
    assert names(channel_dc.code_sets(False, "ss_cold", every_set=True)) == ["test_errors", "mirror_errors", "codes_errors"]
    assert dict(channel_dc.code_sets(True, "tt"))["test_errors"] == channel_dc.SINGLE_BIT_CODES
    assert dict(channel_dc.code_sets(True, "tt"))["codes_errors"] == [177, 124, 237, 119, 219, 110]


def test_errors_are_counted_in_their_own_set():
    wrong = ["192-", "255+", "128+"]
    assert channel_dc.errors_within(wrong, channel_dc.MIRROR_CODES) == 2
    assert channel_dc.errors_within(wrong, channel_dc.SINGLE_BIT_CODES) == 1
    assert channel_dc.errors_within([], channel_dc.MIRROR_CODES) == 0
    assert channel_dc.errors_within(["12-"], [128]) == 0
    for garbled in (["192"], ["x-"], ["192-+"]):
        with pytest.raises(MeasureError):
            channel_dc.errors_within(garbled, channel_dc.MIRROR_CODES)


def test_steps_hold_each_level_from_its_time():
    text = channel_dc.steps([0.1, 0.7, 0.3], [0.0, 1e-6, 2e-6])
    numbers = [float(word) for word in text[4:-1].split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert np.interp(0.5e-6, times, levels) == pytest.approx(0.1)
    assert np.interp(1.5e-6, times, levels) == pytest.approx(0.7)
    assert np.interp(2.5e-6, times, levels) == pytest.approx(0.3)


# ON-DEMAND FRAMES

def test_gap_plan_spans_back_to_back_to_twenty_cycles():
    gaps = channel_dc.DEMAND_GAPS
    assert len(gaps) == 8 and min(gaps) == 0 and max(gaps) == 20
    assert all(isinstance(gap, int) for gap in gaps)
    assert len(set(gaps) - {0, 20}) >= 4 and 1 in gaps


def test_frames_start_after_their_gaps():
    gaps = [0, 0, 20, 0, 1]
    assert [channel_dc.start_edge(frame, gaps) for frame in range(6)] == [8, 20, 52, 64, 77, 89]
    assert channel_dc.cycle_time(2, 2.5, gaps) == pytest.approx(2e-9 + 54.5 * channel_dc.PERIOD)
    assert channel_dc.cycle_time(2, 0, gaps) - channel_dc.cycle_time(1, 0, gaps) == pytest.approx(32 * channel_dc.PERIOD)
    assert channel_dc.cycle_time(3, 1) == pytest.approx(2e-9 + 45 * channel_dc.PERIOD)
    for wrong in ([0, -1], [0, 1.5]):
        with pytest.raises(MeasureError):
            channel_dc.start_edge(1, wrong)


def test_run_plan_puts_the_demand_frames_between_dc_and_test_frames():
    count = channel_dc.DC_COUNT
    plan = channel_dc.run_plan([128, 64], demand_gaps=[20, 0, 3])
    assert plan.demand == [count, count + 1, count + 2]
    assert plan.gaps == [0] * count + [20, 0, 3] + [0] * 4
    assert plan.inputs[:count] == channel_dc.dc_inputs(count)
    assert plan.inputs[count:count + 3] == channel_dc.demand_inputs(3)
    assert plan.inputs[count + 3:] == [-1, 1, -65, -63]
    assert plan.scans == [(count + 2, 128), (count + 4, 64)]
    assert channel_dc.demand_inputs(4) == pytest.approx([channel_dc.dc_inputs(4)[index] for index in (0, 3, 1, 2)])


def levels_at(text, instants):
    numbers = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    return np.interp(instants, numbers[0::2], numbers[1::2])


def test_request_is_high_at_exactly_the_reads_that_start_frames():
    gaps, demand = [0, 0, 3, 0, 1, 0], [2, 3, 4]
    text = channel_dc.request_source(1.2, gaps, demand)
    starts = [channel_dc.start_edge(frame, gaps) for frame in range(6)]
    busy = {edge for start in starts for edge in range(start, start + 11)}
    parked = [edge for edge in range(starts[0] - 1, starts[-1] + 14) if edge not in busy]
    levels = levels_at(text, [channel_dc.edge_time(edge + 0.5) for edge in parked])
    assert [edge for edge, level in zip(parked, levels) if level > 0.6] == [start - 1 for start in starts]
    assert len(parked) == 6 + 4 + 3

    # pulses one cycle long, 1 ns after the rising edge; held high through the held frames
    assert channel_dc.request_cycles(gaps, demand) == list(range(31)) + [34, 46, 59] + list(range(71, 83))
    assert levels_at(text, channel_dc.edge_time(34) + 0.9e-9) < 0.1
    assert levels_at(text, channel_dc.edge_time(34) + 1.2e-9) > 1.1
    assert levels_at(text, channel_dc.edge_time(35) + 0.9e-9) > 1.1
    assert levels_at(text, channel_dc.edge_time(35) + 1.2e-9) < 0.1
    assert np.all(levels_at(text, [channel_dc.edge_time(edge + 0.5) for edge in range(8, 31)]) > 1.1)


def test_request_falls_after_the_last_frame():
    gaps = [0, 0]
    text = channel_dc.request_source(1.2, gaps)
    assert levels_at(text, channel_dc.cycle_time(1, 10.5)) > 1.1
    assert levels_at(text, [channel_dc.cycle_time(1, 11.5), channel_dc.cycle_time(1, 12.5)]) == pytest.approx([0, 0])


def frame_waves(gaps, shift=0.0, extra=None, skip=None, fires=8):
    """sample, dout_valid and comp_clk of an ideal channel that follows the request pattern."""
    time = np.arange(0, channel_dc.cycle_time(len(gaps), 1, gaps), 50e-12)
    sample, valid, clock = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    starts = [channel_dc.cycle_time(frame, 0, gaps) + shift for frame in range(len(gaps)) if frame != skip]
    if extra is not None:
        starts.append(extra)
    for start in starts:
        sample[(time >= start - channel_dc.PERIOD / 2) & (time < start + 2.5 * channel_dc.PERIOD)] = 1.2
        valid[(time >= start + 11.1 * channel_dc.PERIOD) & (time < start + 12.1 * channel_dc.PERIOD)] = 1.2
        for bit in range(fires):
            rise = start + (3.1 + bit) * channel_dc.PERIOD
            clock[(time >= rise) & (time < rise + channel_dc.PERIOD / 4)] = 1.2
    return {"time": time, "v(xdut.sample)": sample, "v(dout_valid)": valid, "v(xdut.comp_clk)": clock}


def test_alignment_accepts_the_request_pattern_and_refuses_a_shift():
    gaps = [0, 0, 20, 0, 1]
    channel_dc.check_alignment(frame_waves(gaps), gaps, 1.2)
    channel_dc.check_alignment(frame_waves([0, 0, 0]), [0, 0, 0], 1.2)
    for shift in (channel_dc.PERIOD, -channel_dc.PERIOD, channel_dc.PERIOD / 2):
        with pytest.raises(MeasureError):
            channel_dc.check_alignment(frame_waves(gaps, shift=shift), gaps, 1.2)
    for wrong in ([0, 0, 19, 0, 1], [0, 0, 21, 0, 1], [0, 0, 20, 0, 0], [0, 0, 20, 1, 1]):
        with pytest.raises(MeasureError):
            channel_dc.check_alignment(frame_waves(wrong), gaps, 1.2)


def test_alignment_refuses_a_conversion_while_parked_or_a_missing_one():
    gaps = [0, 0, 20, 0, 1]
    with pytest.raises(MeasureError):
        channel_dc.check_alignment(frame_waves(gaps, extra=channel_dc.cycle_time(1, 16, gaps)), gaps, 1.2)
    with pytest.raises(MeasureError):
        channel_dc.check_alignment(frame_waves(gaps, skip=4), gaps, 1.2)
    with pytest.raises(MeasureError):
        channel_dc.check_alignment({"time": np.arange(3.0)}, gaps, 1.2)
    waves = frame_waves(gaps)
    del waves["v(dout_valid)"]
    with pytest.raises(MeasureError):
        channel_dc.check_alignment(waves, gaps, 1.2)


def test_firings_are_counted_per_frame_and_never_while_parked():
    gaps = [0, 20, 0, 1]
    assert channel_dc.firings_per_frame(frame_waves(gaps), gaps, 1.2) == [8, 8, 8, 8]
    assert channel_dc.firings_per_frame(frame_waves(gaps, fires=1), gaps, 1.2) == [1, 1, 1, 1]
    with pytest.raises(MeasureError):
        channel_dc.firings_per_frame(frame_waves(gaps, extra=channel_dc.cycle_time(0, 14, gaps)), gaps, 1.2)
    with pytest.raises(MeasureError):
        channel_dc.firings_per_frame(frame_waves(gaps), [0, 19, 0, 1], 1.2)


def test_firings_must_follow_the_plan():
    plan = channel_dc.run_plan([192], count=2, demand_gaps=[20, 0])
    channel_dc.check_firings([8, 8, 8, 8, 1, 1], plan)
    for wrong in ([8, 8, 8, 7, 1, 1], [8, 8, 8, 8, 1, 2], [8, 8, 8, 8, 1], [8, 8, 8, 8, 8, 1, 1]):
        with pytest.raises(MeasureError):
            channel_dc.check_firings(wrong, plan)


def test_request_code_error_against_the_dc_line():
    line_inputs = np.array(channel_dc.dc_inputs(16))
    line_codes = np.floor(line_inputs) + 128
    inputs = np.array(channel_dc.demand_inputs(8))
    ideal = channel_dc.request_code_error(inputs, np.floor(inputs) + 128, line_inputs, line_codes)
    assert 0.2 < ideal < 0.55
    for index in (0, 7):
        codes = np.floor(inputs) + 128
        codes[index] += 2
        assert channel_dc.request_code_error(inputs, codes, line_inputs, line_codes) == pytest.approx(
            2 + (np.floor(inputs[index]) + 128) - (inputs[index] + 127.5), abs=0.1)
    doubled = np.clip(np.floor(2 * inputs) + 128, 0, 255)
    assert channel_dc.request_code_error(inputs, doubled, line_inputs, line_codes) > 10
    late = np.floor(inputs + 1) + 128
    assert channel_dc.request_code_error(inputs, late, line_inputs, line_codes) > 1
    for codes, wanted in (([], inputs), (np.floor(inputs)[:7] + 128, inputs)):
        with pytest.raises(MeasureError):
            channel_dc.request_code_error(wanted, codes, line_inputs, line_codes)
    with pytest.raises(MeasureError):
        channel_dc.request_code_error(inputs, np.floor(inputs) + 128, line_inputs[:2], line_codes[:2])


def test_request_code_error_row():
    rows = {row["name"]: row for row in tomllib.loads((channel_dc.ROOT / "signoff/wica.toml").read_text())["spec"]}
    row = rows["request_code_error"]
    assert row["figure"] == "channel_dc.request_code_error_lsb" and row["max"] == 1 and row["unit"] == "LSB"
    assert sorted(row["corners"]) == ["ff_cold", "ss_cold", "ss_hot", "tt"] and "samples" not in row


def test_ripple_needs_sixteen_conversions(monkeypatch):
    monkeypatch.setattr(channel_post, "channel_codes", lambda waves, vddd: ([165] * 15, []))
    with pytest.raises(MeasureError):
        channel_post.ripple({}, 1.2, 1.2)


def test_ripple_spread_of_known_codes(monkeypatch):
    codes = [165, 166, 165, 164] * 4 + [200]
    monkeypatch.setattr(channel_post, "channel_codes", lambda waves, vddd: (codes, []))
    monkeypatch.setattr(channel_post, "margin_ns", lambda waves, vdda, vddd: 2.0)
    assert channel_post.ripple({}, 1.2, 1.2)["spread_lsb"] == 2


# ROUTED CONTROLLER OF EACH CORNER

@pytest.fixture
def routed_root(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    (root / "spice/wica.spice").write_text((Path(channel_dc.ROOT) / "spice/wica.spice").read_text())
    (root / "build/rtl").mkdir(parents=True)
    (root / "build/rtl/wica_ctrl_routed.vvp").write_text("image\n")
    (root / "rtl/routed").mkdir(parents=True)
    for liberty in ("slow", "fast", "typical"):
        (root / f"rtl/routed/wica_ctrl_{liberty}.sdf").write_text(f"{liberty}\n")
    monkeypatch.setattr(channel_dc, "ROOT", root)
    folder = tmp_path / "run"
    folder.mkdir()
    return root, folder


@pytest.mark.parametrize("corner, liberty", [
    ("ss_cold", "slow"), ("ss_hot", "slow"), ("ff_cold", "fast"), ("tt", "typical"),
])
def test_channel_takes_the_sdf_of_its_corner(routed_root, corner, liberty):
    root, folder = routed_root
    text = channel_dc.channel_text(folder, corner)
    assert (folder / "cosim.sdf").resolve() == root / f"rtl/routed/wica_ctrl_{liberty}.sdf"
    assert (folder / "cosim.vvp").resolve() == root / "build/rtl/wica_ctrl_routed.vvp"
    assert text.count(".model wica_ctrl_logic") == 1 and ".if" not in text
    assert '"+sdf+./cosim.sdf"' in text and "delay=150p" in text


def test_channel_without_routed_delays_fails(routed_root):
    root, folder = routed_root
    with pytest.raises(MeasureError):
        channel_dc.channel_text(folder, "ss_warm")
    with pytest.raises(MeasureError):
        channel_dc.channel_text(folder, None)
    (root / "rtl/routed/wica_ctrl_fast.sdf").unlink()
    with pytest.raises(MeasureError):
        channel_dc.channel_text(folder, "ff_cold")
    (root / "rtl/routed/wica_ctrl_fast.sdf").write_text("fast\n")
    channel = (root / "spice/wica.spice").read_text()
    (root / "spice/wica.spice").write_text("* no controller\n")
    with pytest.raises(MeasureError):
        channel_dc.channel_text(folder, "tt")
    (root / "spice/wica.spice").write_text(channel.replace("delay=150p", "delay=50p", 1))
    with pytest.raises(MeasureError):
        channel_dc.channel_text(folder, "tt")


# CAPTURE PATH OF THE DECISION

CAPTURE_REPORT = (Path(__file__).parent / "cases/capture_report.txt").read_text()


def test_capture_need_of_known_paths():
    paths = capture.capture_paths(CAPTURE_REPORT)
    assert [path[0] for path in paths] == ["up_n7$_DFF_PN0_", "up_p7$_DFF_PN0_"]
    assert paths[0][1:] == pytest.approx((0.889, 0.627, 0.143, 0.405), abs=1e-6)
    assert paths[1][4] == pytest.approx(0.854 - 0.627 + 0.159, abs=1e-6)
    first, second = CAPTURE_REPORT.split("Startpoint: ")[1:]
    swapped = capture.capture_paths("Startpoint: " + second + "Startpoint: " + first)
    assert max(path[4] for path in swapped) == pytest.approx(0.405, abs=1e-6)


def test_capture_report_garbled_fails():
    for garbled in ("", CAPTURE_REPORT.replace("library setup time", "setup"),
                    CAPTURE_REPORT.replace("decision (input port", "scan_in (input port", 1),
                    CAPTURE_REPORT.replace("0.889   data arrival time", "n/a   data arrival time", 1)):
        with pytest.raises(capture.CaptureError):
            capture.capture_paths(garbled)


def test_margin_bars_cover_the_routed_capture_path():
    need = max(path[4] for path in capture.capture_paths(capture.report()))
    rows = tomllib.loads((channel_dc.ROOT / "signoff/wica.toml").read_text())["spec"]
    bars = {row["name"]: row["min"] for row in rows if row["figure"].endswith(".decision_margin_ns")}
    assert set(bars) == {"decision_margin_sine", "decision_margin_ripple", "decision_margin_dc", "decision_margin_dc_mismatch"}
    assert all(bar >= need for bar in bars.values())


def test_demand_run_starts_free_then_follows_every_gap():
    plan = channel_dc.demand_plan([20, 0, 5])
    assert plan.gaps == [0, 20, 0, 5] and plan.demand == [1, 2, 3]
    assert plan.inputs == channel_dc.demand_inputs(4) and plan.scans == [] and plan.expected == []
    channel_dc.check_firings([8, 8, 8, 8], plan)
    with pytest.raises(MeasureError):
        channel_dc.check_firings([8, 8, 8, 1], plan)
    full = channel_dc.demand_plan()
    assert full.gaps[1:] == channel_dc.DEMAND_GAPS and len(full.inputs) == len(full.gaps)
    assert len(full.inputs) % 2 == 1 and min(abs(value) for value in full.inputs) > 1
    assert channel_dc.demand_plan([3, 4]).inputs == channel_dc.demand_inputs(4)[:3]


def test_decks_stop_for_the_shift_only_when_asked(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    plain = channel_dc.deck_text("* stimulus", 1e-6, "demand.txt")
    assert "stop when" not in plain and "resume" not in plain and "wrdata demand.txt" in plain
    assert "tran 100p 1e-06\n" in plain
    shifted = channel_dc.deck_text("* stimulus", 2e-6, "channel.txt", shift_at=5e-7, vddd=1.2)
    assert "stop when time = 5e-07\ntran 100p 2e-06\n" in shifted
    assert shifted.index("alter vshift_p") < shifted.index("resume") < shifted.index("wrdata channel.txt")
