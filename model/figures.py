"""Figures of converter records: SNDR of a coherent sine, DNL and missing codes by code density."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

BITS = 8


class FigureError(Exception):
    pass


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise FigureError(f"{what} is empty, not one row, or holds a value that is not a number")
    return values


def sndr_db(samples, cycles):
    """SNDR of a coherently sampled sine, as the transistor benches measure it."""
    samples = _finite(samples, "the record")
    count = samples.size
    if count < 16 or int(cycles) != cycles or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise FigureError(f"{count} samples with {cycles} cycles are no coherent record")
    try:
        return measure.tone_figures(samples, int(cycles))["sndr_db"]
    except measure.MeasureError as error:
        raise FigureError(str(error)) from None


def _codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise FigureError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise FigureError("codes must be whole numbers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() > 2 ** BITS - 1:
        raise FigureError(f"codes run from {codes.min()} to {codes.max()}, outside 0 to {2 ** BITS - 1}")
    return codes


def code_density(codes, least_per_code=64):
    """DNL of codes 1 to 254 from the codes of a uniform ramp that overdrives both ends.

    The end codes hold the overdrive, so the ideal width is the mean count of the inner codes.
    """
    codes = _codes(codes)
    counts = np.bincount(codes, minlength=2 ** BITS)
    if counts[0] == 0 or counts[-1] == 0:
        raise FigureError("the ramp must reach both end codes")
    inner = counts[1:-1]
    mean = inner.mean()
    if mean < least_per_code:
        raise FigureError(f"{mean:.1f} ramp points a code, at least {least_per_code} needed")
    return inner / mean - 1


def dnl_figures(codes, least_per_code=64):
    """Largest |DNL|, largest |INL| (end-point, inner codes) and the number of missing inner codes."""
    dnl = code_density(codes, least_per_code)
    inl = np.cumsum(dnl)
    inl = inl - np.linspace(0, inl[-1], inl.size)
    return {"dnl_max_lsb": float(np.max(np.abs(dnl))), "inl_max_lsb": float(np.max(np.abs(inl))),
            "missing_codes": int(np.count_nonzero(dnl <= -1))}
