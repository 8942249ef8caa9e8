#!/usr/bin/env python3
"""Codes and spectrum of a channel_sine run, from the waveform file that its deck wrote."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from channel_post import SINE_CYCLES, SINE_FRAMES, channel_codes  # noqa: E402

RUN = "build/signoff/wica.sim.channel_sine/spec/channel_sine/{corner}/waves.txt"


def spectrum_dbfs(codes):
    """Power of each bin of a coherent record against a full-scale sine of 256 codes peak-to-peak."""
    codes = np.asarray(codes, float)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / codes.size
    amplitude[0] = 0
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.maximum(amplitude, 1e-12) / 128)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wave", help="waves.txt of the run (default: the corner's folder of signoff sim)")
    parser.add_argument("--vddd", type=float, default=1.2, help="digital supply of the run in V")
    parser.add_argument("--out", default="doc/sine_tt.png")
    arguments = parser.parse_args()

    waves = measure.read_waves(Path(arguments.wave or RUN.format(corner=arguments.corner)))
    codes, _ = channel_codes(waves, arguments.vddd)
    if len(codes) < SINE_FRAMES:
        raise measure.MeasureError(f"{len(codes)} conversions, {SINE_FRAMES} needed")
    codes = np.array(codes[:SINE_FRAMES], float)
    figures = measure.tone_figures(codes, SINE_CYCLES)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 2.8), dpi=100)
    # near Nyquist the record is read in phase order, which folds it into one period
    phase = (np.arange(SINE_FRAMES) * SINE_CYCLES % SINE_FRAMES) / SINE_FRAMES
    basis = np.column_stack([np.sin(2 * np.pi * phase), np.cos(2 * np.pi * phase), np.ones(SINE_FRAMES)])
    sine, cosine, mean = np.linalg.lstsq(basis, codes, rcond=None)[0]
    fine = np.linspace(0, 1, 400)
    left.plot(fine, sine * np.sin(2 * np.pi * fine) + cosine * np.cos(2 * np.pi * fine) + mean,
              color="0.7", linewidth=0.8)
    left.plot(phase, codes, "o", markersize=3, color="C0")
    left.set(xlabel="phase of the input (cycles)", ylabel="code", ylim=(0, 255), xlim=(0, 1),
             title="codes and fitted sine")

    bins = np.arange(SINE_FRAMES // 2 + 1) / SINE_FRAMES * 10
    right.vlines(bins, -120, spectrum_dbfs(codes), color="C0")
    right.set(xlabel="frequency (MHz)", ylabel="dBFS", ylim=(-80, 0), xlim=(0, 5),
              title=f"SNDR {figures['sndr_db']:.2f} dB, SFDR {figures['sfdr_db']:.1f} dB")
    figure.suptitle(f"channel_sine at {arguments.corner}: extracted DAC, other blocks schematic, "
                    f"32 conversions of a -1 dBFS sine at 4.6875 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"{arguments.out}: sndr_db = {figures['sndr_db']:.4g}, sfdr_db = {figures['sfdr_db']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"plot_sine: {error}")
