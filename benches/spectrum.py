"""SNDR and SFDR of a waveform read at fixed instants, from an ngspice wrdata file of one vector."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def read_pairs(path):
    """Time and value of a wrdata file without a header: time, value on each line."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise measure.MeasureError(f"{path} is not a table of time and one value")
    return data[:, 0], data[:, 1]


def held_samples(time, value, start, period, count):
    instants = start + period * np.arange(count)
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise measure.MeasureError(f"the record ends at {time[-1]:.4g} s, before the last instant {instants[-1]:.4g} s")
    return measure.value_at(time, value, instants)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args(argv)
    time, value = read_pairs(arguments.wave)
    samples = held_samples(time, value, arguments.start, arguments.period, arguments.count)
    measure.print_figures(measure.tone_figures(samples, arguments.cycles), arguments.prefix)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"spectrum: {error}")
