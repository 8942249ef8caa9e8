#!/usr/bin/env python3
"""Spectrum of the model's sine near Nyquist and DNL and INL of its ramp, rebuilt from the block decks of model runs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import converter, figures, parameters, records  # noqa: E402

RUN = "build/signoff/wica.sim.model/spec/model/{run}"

# seeds of the model bench's own records
SINE_SEED = 11
RAMP_SEED = 13


def load(folder):
    """The run's Parameters from its deck logs, and the figures that the run printed."""
    folder = Path(folder)
    header = (folder / "header.spice").read_text()
    temperature = re.search(r"^\.temp (\S+)", header, re.M)
    vref = re.search(r"^\.param vref=(\S+)", header, re.M)
    if not temperature or not vref:
        raise parameters.ParameterError(f"{folder}/header.spice names no temperature or vref")
    texts = parameters.read_logs(folder)
    model, _ = parameters.build(texts, float(temperature.group(1)) + 273.15, float(vref.group(1)))
    printed = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "command.log").read_text(), re.M))
    return model, printed


def sine_codes(model):
    """The bench's sine near Nyquist, converted exactly as its sndr_db figure was."""
    cycles = records.NYQUIST_CYCLES
    amplitude = model.vref * 10 ** (records.LEVEL_DBFS / 20)
    phase = 2 * np.pi * cycles * np.arange(records.RECORD) / records.RECORD + 0.1
    omega = 2 * np.pi * cycles / records.RECORD * records.SAMPLE_RATE
    return records.convert_signal(model, amplitude * np.sin(phase), amplitude * omega * np.cos(phase), SINE_SEED)


def ramp_codes(model):
    lsb = model.lsb
    span = 2 ** (converter.BITS - 1) + records.RAMP_OVERRANGE_LSB
    count = 2 * span * records.RAMP_POINTS_PER_LSB
    values = (np.arange(count) + 0.5) / records.RAMP_POINTS_PER_LSB * lsb - span * lsb
    return records.convert_signal(model, values, np.zeros(count), RAMP_SEED)


def agree(name, found, printed):
    """The rebuilt record must give the figure that the run printed, or the plot shows another record."""
    if name not in printed or abs(found - float(printed[name])) > 1e-3 * max(1.0, abs(found)):
        raise parameters.ParameterError(f"rebuilt {name} = {found:.6g}, the run printed {printed.get(name)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sine-run", required=True, help="model run folder, or a run name such as ff_cold_sample_1")
    parser.add_argument("--ramp-run", required=True, help="model run folder, or a run name such as ss_hot_sample_4")
    parser.add_argument("--out", default="doc/model_worst.png")
    arguments = parser.parse_args()
    folders = [Path(run) if Path(run).is_dir() else Path(RUN.format(run=run)) for run in (arguments.sine_run, arguments.ramp_run)]

    # SINE
    model, printed = load(folders[0])
    codes = sine_codes(model)
    sndr = figures.sndr_db(codes, records.NYQUIST_CYCLES)
    agree("sndr_db", sndr, printed)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / codes.size
    amplitude[0] = 0
    spectrum = 20 * np.log10(np.maximum(amplitude, 1e-12) / 128)
    frequency = np.arange(spectrum.size) / codes.size * records.SAMPLE_RATE / 1e6

    # RAMP
    model, printed = load(folders[1])
    dnl = figures.code_density(ramp_codes(model))
    inl = np.cumsum(dnl)
    inl = inl - np.linspace(0, inl[-1], inl.size)
    agree("dnl_max_lsb", float(np.max(np.abs(dnl))), printed)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 2.8), dpi=100)
    left.plot(frequency, spectrum, linewidth=0.5, color="C0")
    left.set(xlabel="frequency (MHz)", ylabel="dBFS", ylim=(-110, 0), xlim=(0, 5),
             title=f"{folders[0].name.replace('_sample_', ' sample ')}: SNDR {sndr:.2f} dB")
    left.title.set_fontsize(9)
    inner = np.arange(1, 1 + dnl.size)
    right.plot(inner, dnl, linewidth=0.7, color="C0", label="DNL")
    right.plot(inner, inl, linewidth=0.7, color="C3", label="INL")
    right.set(xlabel="code", ylabel="LSB", xlim=(0, 255), ylim=(-0.6, 0.6),
              title=f"{folders[1].name.replace('_sample_', ' sample ')}: |DNL| {np.max(np.abs(dnl)):.3f}, "
                    f"|INL| {np.max(np.abs(inl)):.3f} LSB")
    right.title.set_fontsize(9)
    right.legend(loc="lower right", fontsize=7)
    figure.suptitle("Model with parameters from the block decks: 4096-point sine near Nyquist at -1 dBFS, "
                    "ramp of 256 points per LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"{arguments.out}: sndr_db = {sndr:.4g}, dnl_max_lsb = {np.max(np.abs(dnl)):.4g}, "
          f"inl_max_lsb = {np.max(np.abs(inl)):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (parameters.ParameterError, figures.FigureError, OSError, ValueError) as error:
        sys.exit(f"plot_model: {error}")
