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

    A decision is resolved once the StrongARM outputs differ by half their swing and the decision
    input of the controller has made its last crossing before the capture edge. A firing that never
    resolves before the capture edge gives a negative margin of the whole wait.
    """
    time = column(waves, "time")
    clock_edges = crossings(time, column(waves, clock), logic_threshold, True)
    fires = crossings(time, column(waves, fire), logic_threshold, True)
    split = np.abs(column(waves, positive) - column(waves, negative)) - swing / 2
    decision_level = column(waves, decision)
    margins = []
    for start in fires:
        later = clock_edges[clock_edges > start]
        if not later.size:
            continue
        capture = later[0]
        window = (time >= start) & (time <= capture)
        resolved = crossings(time[window], split[window], 0.0, True)
        if not resolved.size:
            margins.append(start - capture)
            continue
        settled = resolved[0]
        flips = crossings(time[window], decision_level[window], logic_threshold, None)
        if flips.size:
            settled = max(settled, flips[-1])
        margins.append(capture - settled)
    if not margins:
        raise MeasureError("no comparator firing with a capture edge after it")
    return margins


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
