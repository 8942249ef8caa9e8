import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import figures  # noqa: E402
from model.figures import FigureError  # noqa: E402


def coherent_sine(count=4096, cycles=1913, amplitude=1.0, noise=0.0, seed=5):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    return amplitude * np.sin(phase) + np.random.default_rng(seed).normal(0, noise, count) if noise else amplitude * np.sin(phase)


def ramp_codes(edges, per_lsb=256):
    """Codes of a ramp from -2 to 258 LSB through a converter with the given 255 transition edges (LSB)."""
    ramp = np.arange(-2 * per_lsb, 258 * per_lsb) / per_lsb + 0.5 / per_lsb
    return np.searchsorted(np.asarray(edges), ramp, side="right")


IDEAL_EDGES = np.arange(1, 256, dtype=float)


# SNDR

def test_sndr_of_a_sine_with_known_noise():
    # 0.01 rms against a 1 V sine: 10 log10(0.5 / 1e-4) = 36.99 dB
    assert figures.sndr_db(coherent_sine(noise=0.01), 1913) == pytest.approx(36.99, abs=0.2)
    assert figures.sndr_db(coherent_sine(noise=0.02), 1913) == pytest.approx(30.97, abs=0.2)


def test_sndr_of_an_ideal_8_bit_quantiser_at_minus_1_dbfs():
    amplitude = 128 * 10 ** (-1 / 20)
    codes = np.floor(coherent_sine(amplitude=amplitude)) + 128
    assert figures.sndr_db(codes, 1913) == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.3)


def test_sndr_counts_a_harmonic():
    samples = coherent_sine() + 0.01 * coherent_sine(cycles=3 * 1913 % 4096)
    assert figures.sndr_db(samples, 1913) == pytest.approx(40.0, abs=0.01)


def test_sndr_refuses_records_that_are_not_coherent_or_garbled():
    with pytest.raises(FigureError):
        figures.sndr_db(coherent_sine(), 1914)
    with pytest.raises(FigureError):
        figures.sndr_db(coherent_sine()[:10], 3)
    garbled = coherent_sine()
    garbled[7] = np.nan
    with pytest.raises(FigureError):
        figures.sndr_db(garbled, 1913)
    with pytest.raises(FigureError):
        figures.sndr_db(np.zeros(4096), 1913)


# DNL AND MISSING CODES

def test_ideal_ramp_has_no_dnl():
    result = figures.dnl_figures(ramp_codes(IDEAL_EDGES))
    assert result == {"dnl_max_lsb": pytest.approx(0, abs=1e-9), "inl_max_lsb": pytest.approx(0, abs=1e-9),
                      "missing_codes": 0}


def test_wide_code_reads_positive_and_its_neighbour_negative():
    edges = IDEAL_EDGES.copy()
    edges[100] += 0.5  # code 100 runs from 100 to 101.5, code 101 from 101.5 to 102
    dnl = figures.code_density(ramp_codes(edges))
    assert dnl[100 - 1] == pytest.approx(0.5, abs=0.01)
    assert dnl[101 - 1] == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3, -0.45), (-0.45, 0.3), (0.45, -0.3), (-0.3, 0.45)])
def test_worst_dnl_is_found_in_either_order(first, second):
    edges = IDEAL_EDGES.copy()
    edges[40:] += first       # code 40 wider or narrower by `first`
    edges[200:] += second     # code 200 by `second`
    result = figures.dnl_figures(ramp_codes(edges))
    assert result["dnl_max_lsb"] == pytest.approx(0.45, abs=0.01)


def test_missing_code_is_counted():
    edges = IDEAL_EDGES.copy()
    edges[50] = edges[49]     # code 50 has no width
    result = figures.dnl_figures(ramp_codes(edges))
    assert result["missing_codes"] == 1
    assert result["dnl_max_lsb"] == pytest.approx(1, abs=0.01)


def test_code_density_refuses_garbled_or_thin_ramps():
    with pytest.raises(FigureError):
        figures.dnl_figures([])
    with pytest.raises(FigureError):
        figures.dnl_figures([0, 12, 300])
    with pytest.raises(FigureError):
        figures.dnl_figures([0.5, 1, 255])
    with pytest.raises(FigureError):
        figures.dnl_figures(ramp_codes(IDEAL_EDGES, per_lsb=16))
    with pytest.raises(FigureError):
        figures.dnl_figures(ramp_codes(IDEAL_EDGES)[1000:-1000])  # never reaches the end codes
