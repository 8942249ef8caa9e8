"""channel_dc: DC codes, then test-mode decisions around transitions shifted by the offset just found, and beside them codes converted on request after parked gaps."""

import argparse
import collections
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from channel_post import channel_codes, margins_ns  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import converter, parameters, test_codes  # noqa: E402
from model.figures import FigureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 120e6
FIRST_EDGE = 2e-9
FIRST_FRAME_EDGE = 8            # clock edge that starts cycle 0 of the first frame after reset
FRAME = 12
DC_COUNT = 16
LSB = 1.8 / 256
SINGLE_BIT_CODES = [128, 64, 32, 16, 8, 4, 2, 1]
MIRROR_CODES = [192, 224, 240, 248, 252, 254, 255]
DEMAND_GAPS = [20, 0, 1, 6, 0, 13, 2, 4]     # parked cycles ahead of each on-demand frame
BITS = 8
CORNER_DELAYS = {"tt": "typical", "ss_cold": "slow", "ss_hot": "slow", "ff_cold": "fast"}  # Liberty of each SDF
SAVED = ["v(dout7)", "v(dout6)", "v(dout5)", "v(dout4)", "v(dout3)", "v(dout2)", "v(dout1)", "v(dout0)", "v(dout_valid)",
         "v(xdut.clk_in)", "v(xdut.comp_clk)", "v(xdut.xcomp.sa_p)", "v(xdut.xcomp.sa_n)", "v(xdut.decision_in)", "v(xdut.sample)"]


Plan = collections.namedtuple("Plan", "inputs scans expected gaps demand")


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def start_edge(frame, gaps=()):
    """Clock edge that starts cycle 0 of a frame; gaps[k] parked cycles go ahead of frame k."""
    if any(gap < 0 or gap != int(gap) for gap in gaps):
        raise measure.MeasureError(f"gaps must be whole numbers of cycles, not {list(gaps)}")
    return FIRST_FRAME_EDGE + frame * FRAME + int(sum(gaps[:frame + 1]))


def cycle_time(frame, cycle, gaps=()):
    """Start of a cycle of a frame, counted from the first frame after reset."""
    return edge_time(start_edge(frame, gaps) + cycle)


def dc_inputs(count, reach=123.5):
    """Evenly spaced inputs in LSB of differential input, symmetric about zero.

    The step is a whole number of LSB plus part/count, with part coprime to count, so the inputs sit
    at every odd multiple of 1/(2 count) LSB within their codes once. Of the steps that stay within
    +-reach, the one whose ideal codes fit a line of unit gain most closely is taken, so the fit
    resolves offset and gain to a small fraction of an LSB.
    """
    if count < 2:
        raise measure.MeasureError(f"{count} inputs span no range")
    choices = []
    for whole in range(1, int(2 * reach / (count - 1)) + 1):
        for part in range(1, count):
            step = whole + part / count
            if math.gcd(part, count) != 1 or (count - 1) * step > 2 * reach:
                continue
            inputs = (np.arange(count) - (count - 1) / 2) * step
            gain = np.polyfit(inputs, np.floor(inputs), 1)[0]
            choices.append((round(abs(gain - 1), 4), -step, inputs.tolist()))
    if not choices:
        raise measure.MeasureError(f"no spacing of {count} inputs within +-{reach} LSB")
    return min(choices)[2]


# STIMULUS

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def steps(levels, change_times, rise=100e-12):
    """A piecewise-linear source that takes levels[i] from change_times[i] on."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], change_times[1:]):
        points += [(time, points[-1][1]), (time + rise, level)]
    return pwl(points)


def input_sources(differentials_lsb, common_mode=0.6, gaps=()):
    """Frame k converts differentials_lsb[k]; each level is set in the hold phase of the frame before.

    Vshift_p and Vshift_n add a differential shift that the deck sets once the DC codes are known.
    """
    changes = [0.0] + [cycle_time(frame - 1, 6.5, gaps) for frame in range(1, len(differentials_lsb))]
    positive = [common_mode + value * LSB / 2 for value in differentials_lsb]
    negative = [common_mode - value * LSB / 2 for value in differentials_lsb]
    return (f"Vinp inp_base 0 {steps(positive, changes)}\nVinn inn_base 0 {steps(negative, changes)}\n"
            "Vshift_p inp_source inp_base 0\nVshift_n inn_base inn_source 0\n"
            "Rinp inp_source vinp 200\nRinn inn_source vinn 200\n")


def request_cycles(gaps, demand=()):
    """Clock cycles, by the edge that starts them, in which the sequencer holds request high.

    A frame is requested in the cycle whose falling edge starts it. Request stays high through a
    frame not in demand, as in free-running, and is a one-cycle pulse ahead of a frame in demand.
    It is low from the last frame's cycle 11 on, so the channel parks after the last frame.
    """
    high = set()
    for frame in range(len(gaps)):
        start = start_edge(frame, gaps)
        first = 0 if frame == 0 and frame not in demand else start - 1
        high.update(range(first, start if frame in demand else start + FRAME - 1))
    return sorted(high)


def request_source(vddd, gaps, demand=(), delay=1e-9):
    """Request changes delay after the rising clock edge, as the sequencer's other inputs."""
    high = set(request_cycles(gaps, demand))
    points = [(0.0, vddd if 0 in high else 0.0)]
    for edge in range(1, start_edge(len(gaps), gaps) + 2):
        level = vddd if edge in high else 0.0
        if level != points[-1][1]:
            change = edge_time(edge) + delay
            points += [(change, points[-1][1]), (change + 100e-12, level)]
    return f"Vrequest request_source 0 {pwl(points)}\nRrequest request_source request 50\n"


def mode_sources(vddd, gaps, demand=(), scans=(), test_from=None):
    """scans: (frame, code) pairs shifted MSB first at the edges of cycles 3 to 10 of that frame."""
    enable, data = [(0.0, 0.0)], [(0.0, 0.0)]
    for frame, code in scans:
        rise, fall = cycle_time(frame, 2.5, gaps), cycle_time(frame, 10.5, gaps)
        enable += [(rise, 0.0), (rise + 100e-12, vddd), (fall, vddd), (fall + 100e-12, 0.0)]
        for index in range(8):
            bit = (code >> (7 - index)) & 1
            change = cycle_time(frame, 2.5 + index, gaps)
            data += [(change, data[-1][1]), (change + 100e-12, vddd * bit)]
    test = [(0.0, 0.0)]
    if test_from is not None:
        change = cycle_time(test_from, -0.5, gaps)
        test += [(change, 0.0), (change + 100e-12, vddd)]
    return (request_source(vddd, gaps, demand) +
            f"Vtest test_source 0 {pwl(test)}\nRtest test_source test_mode 50\n"
            f"Vscan_en scan_en_source 0 {pwl(enable)}\nRscan_en scan_en_source scan_en 50\n"
            f"Vscan_in scan_in_source 0 {pwl(data)}\nRscan_in scan_in_source scan_in 50\n")


# RUNS

def channel_text(folder, corner):
    """The channel with the routed controller and the SDF of the corner's Liberty.

    ngspice lowers the case of a path in sim_args, so the image and the SDF are reached through
    links in the run's folder, and the channel's choice of SDF by vdd gives way to one model card.
    """
    if corner not in CORNER_DELAYS:
        raise measure.MeasureError(f"no routed delays for corner {corner!r}")
    files = {"cosim.vvp": ROOT / "build/rtl/wica_ctrl_routed.vvp",
             "cosim.sdf": ROOT / f"rtl/routed/wica_ctrl_{CORNER_DELAYS[corner]}.sdf"}
    for name, target in files.items():
        if not target.exists():
            raise measure.MeasureError(f"{target} is not built")
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(target)
    text = (ROOT / "spice/wica.spice").read_text()
    blocks = re.findall(r"^\.if \(vdd == .*?^\.endif\n", text, flags=re.M | re.S)
    delays = set(re.findall(r"d_cosim .*?\bdelay=(\S+)", blocks[0])) if len(blocks) == 1 else set()
    if len(delays) != 1:
        raise measure.MeasureError("expected one choice of controller model card, all with one delay, in the channel")
    card = f'.model wica_ctrl_logic d_cosim simulation="ivlng" delay={delays.pop()} sim_args=["./cosim.vvp" "+sdf+./cosim.sdf"]\n'
    return text.replace(blocks[0], card)


def deck_text(stimulus, stop, waves, shift_at=None, vddd=None):
    """A channel deck over its frames. With shift_at, the run stops there, once the DC codes are out.
    Their offset, found by this script from the waveforms so far, sets the input shift of the test
    frames, and the run resumes."""
    vectors = " ".join(SAVED)
    control = f"save {vectors}\nset wr_singlescale\nset wr_vecnames\n"
    if shift_at is None:
        control += f"tran 100p {stop:.9g}\n"
    else:
        control += (f"stop when time = {shift_at:.9g}\ntran 100p {stop:.9g}\n"
                    f"wrdata dc.txt {vectors}\n"
                    f"set shift = `python3 channel_dc.py shift --waves dc.txt --vddd {vddd}`\n"
                    "echo applied shift $shift\nalter vshift_p dc = $shift\nalter vshift_n dc = $shift\nresume\n")
    return (f"channel\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include wica_channel.spice\n.include {ROOT}/benches/channel_rig.spice\n{stimulus}\n"
            f".control\n{control}wrdata {waves} {vectors}\n.endc\n.end\n")


def start_run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    stream = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    return name, process, stream


def finish_run(folder, run, gaps, vddd):
    name, process, stream = run
    status = process.wait()
    stream.close()
    log = folder / f"{name}.log"
    text = log.read_text(errors="replace")
    if status or "Error" in text or "Timestep too small" in text:
        raise measure.MeasureError(f"ngspice failed in the {name} run; see {log}")
    waves = measure.read_waves(folder / f"{name}.txt")
    stop = cycle_time(len(gaps), 1, gaps)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the {name} run ended at {waves['time'][-1] * 1e9:.1f} ns, not at {stop * 1e9:.1f} ns")
    check_alignment(waves, gaps, vddd)
    return waves, text


def simulate(folder, stimulus, gaps, vddd, shift_at, demand=None):
    """The channel run over its DC and test frames, and beside it, when demand gives its stimulus and
    gaps, a second simulation of the frames converted on request.

    The frames on request sit in a simulation of their own, because the run without mismatch, which
    holds them, starts late in a sign-off and is its longest. Both simulations run at once.
    """
    (folder / "wica_channel.spice").write_text(channel_text(folder, os.environ.get("SIGNOFF_CORNER")))
    script = folder / "channel_dc.py"
    script.unlink(missing_ok=True)
    script.symlink_to(Path(__file__).resolve())
    runs = []
    try:
        if demand is not None:
            demand_stimulus, demand_gaps = demand
            runs.append(start_run(folder, "demand",
                                  deck_text(demand_stimulus, cycle_time(len(demand_gaps), 1, demand_gaps), "demand.txt")))
        runs.insert(0, start_run(folder, "channel",
                                 deck_text(stimulus, cycle_time(len(gaps), 1, gaps), "channel.txt", shift_at, vddd)))
        waves, text = finish_run(folder, runs[0], gaps, vddd)
        demand_waves = finish_run(folder, runs[1], demand_gaps, vddd)[0] if demand is not None else None
    finally:
        for _, process, stream in runs:
            if process.poll() is None:
                process.kill()
                process.wait()
            stream.close()
    return waves, applied_shift(text), demand_waves


def applied_shift(log_text):
    values = re.findall(r"^applied shift (\S+)\s*$", log_text, flags=re.M)
    if len(values) != 1:
        raise measure.MeasureError(f"expected one applied input shift in the channel log, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise measure.MeasureError(f"unreadable input shift {values[0]!r}") from None


def shift_volts(offset_lsb):
    """Shift of each input that moves the differential input by the offset."""
    return offset_lsb * LSB / 2


def check_shift(applied, offset_lsb):
    """The shift that the deck applied must be the one that the run's DC codes give.

    ngspice keeps six digits of it, a few nV here.
    """
    if abs(applied - shift_volts(offset_lsb)) > 1e-6:
        raise measure.MeasureError(f"the test inputs were shifted by {applied:.9g} V, the DC codes give "
                                   f"{shift_volts(offset_lsb):.9g} V")


def check_alignment(waves, gaps, vddd):
    """Every stimulus is timed from the request pattern, so each frame must track and sample where
    its request put it, and the channel must convert exactly once a request.

    The switch closes at the falling edge that reads the request and opens at the falling edge
    half a cycle before cycle 3. dout_valid is high in cycle 11.
    """
    time = measure.column(waves, "time")
    sample, valid = measure.column(waves, "v(xdut.sample)"), measure.column(waves, "v(dout_valid)")
    frames = range(len(gaps))
    events = [("sampling starts", measure.crossings(time, sample, vddd / 2, True), -0.5, 2e-9),
              ("sampling ends", measure.crossings(time, sample, vddd / 2, False), 2.5, 2e-9),
              ("dout_valid rises", measure.crossings(time, valid, vddd / 2, True), 11.25, PERIOD / 4)]
    for name, found, cycle, tolerance in events:
        expected = [cycle_time(frame, cycle, gaps) for frame in frames]
        wrong = [index for index, (got, want) in enumerate(zip(found, expected)) if abs(got - want) > tolerance]
        if len(found) != len(expected) or wrong:
            first = wrong[0] if wrong else min(len(found), len(expected))
            raise measure.MeasureError(f"{name} {len(found)} times, {len(expected)} requested; from frame {first} "
                                       f"at {nanoseconds(found[first:first + 3])}, "
                                       f"expected {nanoseconds(expected[first:first + 3])}")


def nanoseconds(times):
    return " ".join(f"{time * 1e9:.1f}" for time in times) + " ns"


def firings_per_frame(waves, gaps, vddd):
    """Comparator firings within cycles 3 to 10 of each frame, where the margin measure finds them.

    A firing outside every frame, in a parked cycle, fails.
    """
    time = measure.column(waves, "time")
    fires = measure.crossings(time, measure.column(waves, "v(xdut.comp_clk)"), vddd / 2, True)
    counts = [0] * len(gaps)
    for fire in fires:
        inside = [frame for frame in range(len(gaps))
                  if cycle_time(frame, 2.5, gaps) < fire < cycle_time(frame, 11, gaps)]
        if not inside:
            raise measure.MeasureError(f"the comparator fired at {fire * 1e9:.2f} ns, outside every frame")
        counts[inside[0]] += 1
    return counts


def check_firings(counts, plan):
    """Eight firings in every converting frame and one in every test frame."""
    first_test = len(plan.gaps) - len(plan.expected)
    wanted = [BITS] * first_test + [1] * len(plan.expected)
    wrong = [f"frame {frame}: {got}" for frame, (got, want) in enumerate(zip(counts, wanted)) if got != want]
    if len(counts) != len(wanted) or wrong:
        raise measure.MeasureError(f"comparator firings per frame off the plan ({len(counts)} frames, "
                                   f"{len(wanted)} planned): {', '.join(wrong[:4])}")


def model_difference(folder, inputs, codes, common_mode):
    """Largest difference between the transistors' codes and the model's on the same DC inputs.

    The model's noise is left out because the transistors are silent in a transient.
    """
    model, _ = parameters.simulate(folder, jobs=len(parameters.RUNS))
    quiet = converter.Parameters(**{**vars(model), "comparator_noise": 0.0, "sampled_noise": 0.0})
    held = converter.sample(np.asarray(inputs) * quiet.lsb, quiet)
    predicted = converter.convert(held, quiet, common_mode)
    print("model codes: " + " ".join(map(str, predicted)))
    return int(np.max(np.abs(np.asarray(codes) - predicted)))


def static_figures(inputs, codes):
    """Code error against the fitted line, offset, and gain against that of ideal codes on the same inputs.

    The inputs' positions within their codes leave the ideal codes a line slightly off unit gain, which
    is taken out of the gain error.
    """
    gain, intercept, worst = measure.fit_line(inputs, codes)
    ideal_gain = measure.fit_line(inputs, np.floor(inputs) + 128)[0]
    return {"code_error_lsb": worst, "offset_lsb": measure.input_offset(gain, intercept),
            "gain_error_pct": (gain / ideal_gain - 1) * 100}


def demand_inputs(count):
    """Inputs of the on-demand frames, taken alternately from the low and high ends of
    dc_inputs(count), so that every frame steps across most of the range."""
    inputs = dc_inputs(count)
    return [inputs[index // 2] if index % 2 == 0 else inputs[-1 - index // 2] for index in range(count)]


def run_plan(codes, count=DC_COUNT, demand_gaps=()):
    """Differential inputs in LSB before the shift, scans, expected decisions, the parked cycles
    ahead of each frame and the frames in demand, of one run.

    Frames 0 to count-1 convert the DC inputs with request held high. Then each on-demand frame
    follows its gap of parked cycles. The first code is shifted in during the frame before the
    first test frame, which reads scan_en only at its cycle 0, and test mode starts with the next
    frame, so that every frame of the run is judged. Test frames t+2i and t+2i+1 test code i below
    and above its transition, and the next code is shifted in during the second of them.
    """
    if not codes:
        raise measure.MeasureError("a run needs at least one test code")
    demand = list(range(count, count + len(demand_gaps)))
    first_test = count + len(demand)
    inputs, scans, expected = dc_inputs(count), [(first_test - 1, codes[0])], []
    if demand:
        inputs += demand_inputs(len(demand))
    for index, code in enumerate(codes):
        inputs += [code - 128 - 1, code - 128 + 1]
        expected += [0, 1]
        if index + 1 < len(codes):
            scans.append((first_test + 2 * index + 1, codes[index + 1]))
    gaps = [0] * count + list(demand_gaps) + [0] * len(expected)
    return Plan(inputs, scans, expected, gaps, demand)


def demand_plan(gaps=DEMAND_GAPS):
    """Inputs, gaps and frames on request of the simulation beside the run without mismatch.

    Its first frame runs free from reset, so that the first park follows a free-running frame as
    it does when the sequencer drops request, and each later frame follows its gap on request.
    """
    gaps = [0] + list(gaps)
    # The inputs of an odd count would hold zero, a code transition, so an even count is drawn.
    inputs = demand_inputs(len(gaps) + len(gaps) % 2)[:len(gaps)]
    return Plan(inputs, [], [], gaps, list(range(1, len(gaps))))


def request_code_error(inputs, codes, line_inputs, line_codes):
    """Largest distance of the on-demand codes from the line fitted to the run's DC codes.

    The sixteen DC frames run free and span full scale, so their line is the channel's transfer
    in the same run. A frame that converts differently after a park moves away from it, judged on
    the footing of dc_code_error.
    """
    if not len(codes) or len(codes) != len(inputs):
        raise measure.MeasureError(f"{len(codes)} on-demand codes for {len(inputs)} inputs")
    gain, intercept, _ = measure.fit_line(line_inputs, line_codes)
    return float(np.max(np.abs(np.asarray(codes, float) - (gain * np.asarray(inputs, float) + intercept))))


def wrong_decisions(results, codes, expected):
    """Test-mode codes decided wrongly, as code and side (192- or 192+)."""
    if len(results) < len(expected):
        raise measure.MeasureError(f"{len(results)} test-mode conversions, {len(expected)} needed")
    decisions = [result & 1 for result in results[:len(expected)]]
    wrong = [f"{codes[i // 2]}{'-+'[i % 2]}" for i, (got, want) in enumerate(zip(decisions, expected)) if got != want]
    print("test decisions: " + " ".join(map(str, decisions)) + (f" (wrong: {' '.join(wrong)})" if wrong else ""))
    return wrong


def errors_within(wrong, codes):
    """Wrong decisions, labelled as code and side (192-), that fall on one of these codes."""
    count = 0
    for label in wrong:
        if not re.fullmatch(r"\d+[-+]", label):
            raise measure.MeasureError(f"unreadable decision label {label!r}")
        count += int(label[:-1]) in codes
    return count


def code_sets(sampled, corner, every_set=False):
    """Test-mode code sets of a run, with the figure that counts each set's wrong decisions.

    The mismatch samples hold the single-bit codes (row test_mode) and, at tt, the production codes
    added to the fifteen. The run without mismatch holds the mirror codes after the model's
    comparison. A crossing run asks for every set.
    """
    sets = []
    if sampled or every_set:
        sets.append(("test_errors", SINGLE_BIT_CODES))
    if not sampled or every_set:
        sets.append(("mirror_errors", MIRROR_CODES))
    if (sampled and corner == "tt") or every_set:
        sets.append(("codes_errors", added_codes()))
    codes = [code for _, members in sets for code in members]
    if len(set(codes)) != len(codes):
        raise measure.MeasureError(f"a test code is in two sets: {codes}")
    return sets


def added_codes():
    """The production codes beyond the single-bit and mirror codes."""
    codes, added = test_codes.production_codes()
    if test_codes.unseen(codes):
        raise measure.MeasureError("the production codes leave error cases unseen")
    return added


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["dc", "shift"], help="dc: the bench; shift: the input shift from a run's DC codes")
    parser.add_argument("--common-mode", type=float, default=0.6, help="input common mode in V")
    parser.add_argument("--every-set", action="store_true", help="test every code set in every run")
    parser.add_argument("--waves", type=Path, help="shift: waveforms of the DC frames")
    parser.add_argument("--vddd", type=float, help="shift: logic supply in V")
    arguments = parser.parse_args(argv)
    if not 0.3 <= arguments.common_mode <= 0.9:
        parser.error(f"input common mode {arguments.common_mode} V is outside 0.3 to 0.9 V")
    if arguments.bench == "shift" and (arguments.waves is None or arguments.vddd is None):
        parser.error("shift needs --waves and --vddd")
    return arguments


def dc_shift(waves, vddd):
    """Input shift, in V a side, that the DC codes of a run give to its test frames."""
    codes, _ = channel_codes(waves, vddd)
    if len(codes) < DC_COUNT:
        raise measure.MeasureError(f"{len(codes)} DC conversions before the test frames, {DC_COUNT} needed")
    return shift_volts(static_figures(dc_inputs(DC_COUNT), codes[:DC_COUNT])["offset_lsb"])


def main():
    arguments = parse_arguments()
    if arguments.bench == "shift":
        print(f"{dc_shift(measure.read_waves(arguments.waves), arguments.vddd):.9g}")
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    sets = code_sets(sampled, os.environ["SIGNOFF_CORNER"], arguments.every_set)
    codes = [code for _, members in sets for code in members]
    print("test-mode sets: " + ", ".join(f"{figure[:-7]} {' '.join(map(str, members))}" for figure, members in sets))

    # ONE RUN: DC FRAMES, THEN EACH CODE BELOW AND ABOVE ITS SHIFTED TRANSITION
    # The run without mismatch also converts DC inputs on request, in a simulation beside it.
    plan = run_plan(codes)
    inputs, gaps, first_test = plan.inputs, plan.gaps, DC_COUNT
    stimulus = (input_sources(inputs, arguments.common_mode, gaps)
                + mode_sources(vddd, gaps, plan.demand, plan.scans, test_from=first_test))
    demand = None if sampled else demand_plan()
    demand_stimulus = None if demand is None else (
        input_sources(demand.inputs, arguments.common_mode, demand.gaps) + mode_sources(vddd, demand.gaps, demand.demand),
        demand.gaps)
    waves, shift, demand_waves = simulate(folder, stimulus, gaps, vddd, cycle_time(first_test, 1, gaps), demand_stimulus)
    results, _ = channel_codes(waves, vddd)
    if len(results) != len(inputs):
        raise measure.MeasureError(f"{len(results)} conversions, {len(inputs)} requested")

    # DC FIGURES
    dc_codes = results[:DC_COUNT]
    print("dc inputs (LSB): " + " ".join(f"{value:.5g}" for value in inputs[:DC_COUNT]))
    print("dc codes: " + " ".join(map(str, dc_codes)))
    figures = static_figures(inputs[:DC_COUNT], dc_codes)
    check_shift(shift, figures["offset_lsb"])
    # A mismatch sample of the block decks is not the channel's own draw, so the model is compared
    # only in the run without mismatch.
    if not sampled:
        figures["model_diff_lsb"] = model_difference(folder, inputs[:DC_COUNT], dc_codes, arguments.common_mode)

    # ON-DEMAND FIGURES
    # Every frame of the simulation on request is judged, the free-running first one too.
    if demand is not None:
        demand_codes, _ = channel_codes(demand_waves, vddd)
        if len(demand_codes) != len(demand.inputs):
            raise measure.MeasureError(f"{len(demand_codes)} conversions on request, {len(demand.inputs)} requested")
        print("gaps (cycles): " + " ".join(map(str, demand.gaps)))
        print("on-demand inputs (LSB): " + " ".join(f"{value:.5g}" for value in demand.inputs))
        print("on-demand codes: " + " ".join(map(str, demand_codes)))
        figures["request_code_error_lsb"] = request_code_error(demand.inputs, demand_codes, inputs[:DC_COUNT], dc_codes)

    # TEST-MODE FIGURES
    wrong = wrong_decisions(results[first_test:], codes, plan.expected)
    for figure, members in sets:
        figures[figure] = errors_within(wrong, members)

    # DECISION MARGIN OVER EVERY FIRING OF EVERY FRAME
    margins = []
    for run_waves, schedule in ((waves, plan), (demand_waves, demand)):
        if run_waves is None:
            continue
        counts = firings_per_frame(run_waves, schedule.gaps, vddd)
        check_firings(counts, schedule)
        found = margins_ns(run_waves, vdda, vddd)
        if len(found) != sum(counts):
            raise measure.MeasureError(f"{len(found)} decision margins for {sum(counts)} comparator firings")
        margins += list(found)
    figures["decision_margin_ns"] = min(margins)
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, parameters.ParameterError, test_codes.CodeError, FigureError, KeyError, OSError) as error:
        sys.exit(f"channel_dc: {error}")
