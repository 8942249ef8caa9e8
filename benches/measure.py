"""Measurements on channel waveforms and codes."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def print_figures(figures, prefix=""):
    """Figures as 'name = number' lines, the form that the sign-off reads."""
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


# WAVEFORMS

def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has no table of {len(names)} named columns")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} among {', '.join(waves)}") from None


def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level in one direction."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1] if rising is None else
                           (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, instants):
    return np.interp(instants, time, value)


# CODES

def codes_from_bus(waves, bits, valid, threshold):
    """Codes read in the middle of each dout_valid pulse; bits are given MSB first."""
    time = column(waves, "time")
    strobe = column(waves, valid)
    rises, falls = crossings(time, strobe, threshold, True), crossings(time, strobe, threshold, False)
    instants = [(rise + falls[falls > rise][0]) / 2 for rise in rises if np.any(falls > rise)]
    codes = []
    for instant in instants:
        code = 0
        for name in bits:
            code = 2 * code + int(value_at(time, column(waves, name), instant) > threshold)
        codes.append(code)
    return codes, instants


# DECISION MARGIN

def decision_margins(waves, clock, fire, positive, negative, decision, swing, logic_threshold):
    """For each comparator firing, the time from its resolution to the clock edge that captures it.

    Both times are taken where the controller's ports see them: the clock and the decision input
    (the outputs of the channel's input buffers) crossing the logic threshold. A decision is
    resolved once the StrongARM outputs differ by half their swing and the decision input has made
    its last crossing before the next firing. The decision input is high when the positive output
    stays above the negative one. A firing that leaves the decision input where it was reaches the
    port as late as the slowest firing that moved it, counted from the StrongARM's resolution,
    because the opposite decision would have moved it. A crossing after the capture edge, or a
    level at the capture edge that differs from the StrongARM's final state, gives a negative
    margin. A firing that never resolves before the capture edge gives a negative margin of the
    whole wait.
    """
    time = column(waves, "time")
    clock_edges = crossings(time, column(waves, clock), logic_threshold, True)
    fires = crossings(time, column(waves, fire), logic_threshold, True)
    difference = column(waves, positive) - column(waves, negative)
    split = np.abs(difference) - swing / 2
    decision_level = column(waves, decision)
    found = []
    for index, start in enumerate(fires):
        later = clock_edges[clock_edges > start]
        if not later.size:
            continue
        capture = later[0]
        stop = fires[index + 1] if index + 1 < fires.size else time[-1]
        window = (time >= start) & (time <= capture)
        resolved = crossings(time[window], split[window], 0.0, True)
        if not resolved.size:
            found.append(("unresolved", start - capture, None))
            continue

        # final state and the latch's last move before the next firing
        evaluation = (time >= start) & (time < stop) & (split > 0)
        final_high = difference[evaluation][-1] > 0
        search = (time >= start) & (time <= stop)
        flips = crossings(time[search], decision_level[search], logic_threshold, None)
        captured_high = value_at(time, decision_level, capture) > logic_threshold
        if captured_high != final_high and (not flips.size or flips[-1] <= capture):
            found.append(("wrong", capture - stop, None))
        elif flips.size:
            settled = max(resolved[0], flips[-1])
            found.append(("moved", capture - settled, settled - resolved[0]))
        else:
            found.append(("held", capture - resolved[0], None))
    if not found:
        raise MeasureError("no comparator firing with a capture edge after it")
    delays = [delay for kind, _, delay in found if kind == "moved"]
    if any(kind == "held" for kind, _, _ in found) and not delays:
        raise MeasureError("the decision input never followed a firing, so a held decision has no delay to the port")
    port_delay = max(delays, default=0.0)
    return [margin - port_delay if kind == "held" else margin for kind, margin, _ in found]


# SAMPLING EDGE

def d7_clock_delays(waves, sample, comp_clk, logic_threshold):
    """For each frame, the time from sample falling to the first rise of the comparator clock.

    The first rise is searched from the start of tracking, so a comparator clock that rises before
    the switch opens reads negative. A comparator clock already high when tracking starts counts
    as a rise at that instant.
    """
    time = column(waves, "time")
    sample_level, clock_level = column(waves, sample), column(waves, comp_clk)
    tracks = crossings(time, sample_level, logic_threshold, True)
    holds = crossings(time, sample_level, logic_threshold, False)
    rises = crossings(time, clock_level, logic_threshold, True)
    delays = []
    for hold in holds:
        earlier = tracks[tracks < hold]
        if not earlier.size:
            continue
        track = earlier[-1]
        if value_at(time, clock_level, track) > logic_threshold:
            delays.append(track - hold)
            continue
        after = rises[rises > track]
        if after.size:
            delays.append(after[0] - hold)
    if not delays:
        raise MeasureError("no frame with sample rising, falling and the comparator clock rising after it")
    return delays


# SPECTRUM

def tone_figures(samples, cycles):
    """SNDR and SFDR in dB of a coherently sampled sine with the given number of cycles in the record."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{count} samples and {cycles} cycles are no coherent record")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0
    signal = power[int(cycles)]
    rest = np.delete(power, int(cycles))
    if signal == 0 or not rest.size:
        raise MeasureError("the record holds no tone")
    noise = rest.sum()
    sndr = math.inf if noise == 0 else 10 * math.log10(signal / noise)
    spur = rest.max()
    sfdr = math.inf if spur == 0 else 10 * math.log10(signal / spur)
    return {"sndr_db": sndr, "sfdr_db": sfdr}


# STATIC TRANSFER

def fit_line(inputs, codes):
    """Least-squares code = gain * input + intercept; returns gain, intercept and the largest residual."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if inputs.size != codes.size or inputs.size < 3 or np.ptp(inputs) == 0:
        raise MeasureError(f"{inputs.size} inputs and {codes.size} codes can't be fitted")
    gain, intercept = np.polyfit(inputs, codes, 1)
    residual = codes - (gain * inputs + intercept)
    return gain, intercept, float(np.max(np.abs(residual)))


def input_offset(gain, intercept, mid=127.5):
    """Input in LSB at which the fitted line reaches the middle of the transfer (ideal 0)."""
    return (mid - intercept) / gain


def spread(codes):
    if not len(codes):
        raise MeasureError("no codes")
    return max(codes) - min(codes)
