import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402


def held_wave(path, distortion, period=100e-9, count=32, cycles=15):
    """A staircase that holds each sample of a sine with a third harmonic for a whole period."""
    time = np.arange(0, (count + 1) * period, period / 50)
    frame = np.floor(time / period)
    phase = 2 * np.pi * cycles * frame / count
    value = np.sin(phase) + distortion * np.sin(3 * phase)
    path.write_text("\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value)) + "\n")
    return path


def test_figures_of_a_known_staircase(tmp_path, capsys):
    wave = held_wave(tmp_path / "held.txt", 0.01)
    spectrum.main(["--wave", str(wave), "--start", "70e-9", "--period", "100e-9", "--count", "32", "--cycles", "15",
                   "--prefix", "held_"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["held_sfdr_db"]) == pytest.approx(40.0, abs=0.05)
    assert float(printed["held_sndr_db"]) == pytest.approx(40.0, abs=0.05)


def test_instants_must_lie_in_the_hold(tmp_path):
    time, value = spectrum.read_pairs(held_wave(tmp_path / "held.txt", 0.02))
    late = spectrum.held_samples(time, value, 70e-9, 100e-9, 32)
    early = spectrum.held_samples(time, value, 30e-9, 100e-9, 32)
    assert late == pytest.approx(early)
    with pytest.raises(MeasureError):
        spectrum.held_samples(time, value, 400e-9, 100e-9, 32)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.read_pairs(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        spectrum.read_pairs(garbled)
