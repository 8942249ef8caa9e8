"""The model's records: coherent sines and a fine ramp, converted with the run's parameters."""

import numpy as np

from . import converter, figures

SAMPLE_RATE = 10e6
CLOCK_PERIOD = 1 / 120e6
RECORD = 4096
NYQUIST_CYCLES = 2047          # 4.9976 MHz
CYCLES_3MHZ = 1229             # 3.0005 MHz
LEVEL_DBFS = -1
RAMP_POINTS_PER_LSB = 256
RAMP_OVERRANGE_LSB = 8  # beyond the largest comparator offset of the mismatch samples (18.7 mV, 2.7 LSB)

# SUPPLY RIPPLE
# The square on vdda and vddd of the specification's ripple row: 20 mV peak-to-peak at 2.71 MHz.
RIPPLE = 20e-3
RIPPLE_PERIOD = 369e-9


def ripple(time):
    return np.where((time % RIPPLE_PERIOD) < RIPPLE_PERIOD / 2, RIPPLE / 2, -RIPPLE / 2)


def decision_times(sample_times):
    """Instants of D7 to D0 in each frame: D7 half a cycle after the switch opens, then one a cycle."""
    offsets = CLOCK_PERIOD * (0.5 + np.arange(converter.BITS))
    offsets[0] = 0.5e-9
    return sample_times[:, None] + offsets[None, :]


def supply_disturbance(parameters, sample_times):
    """Differential top-plate voltage at each decision from the ripple since the switch opened."""
    moved = ripple(decision_times(sample_times)) - ripple(sample_times)[:, None]
    return parameters.supply_coupling * moved


def convert_signal(parameters, values, slopes, seed, common_mode=0.6):
    rng = np.random.default_rng(seed)
    sample_times = np.arange(values.size) / SAMPLE_RATE
    held = converter.sample(values, parameters, slopes, rng)
    return converter.convert(held, parameters, common_mode, rng=rng,
                             disturbance=supply_disturbance(parameters, sample_times))


def sine_sndr(parameters, cycles, seed, common_mode=0.6):
    amplitude = parameters.vref * 10 ** (LEVEL_DBFS / 20)
    phase = 2 * np.pi * cycles * np.arange(RECORD) / RECORD + 0.1
    omega = 2 * np.pi * cycles / RECORD * SAMPLE_RATE
    codes = convert_signal(parameters, amplitude * np.sin(phase), amplitude * omega * np.cos(phase), seed, common_mode)
    return figures.sndr_db(codes, cycles)


def ramp_figures(parameters, seed, common_mode=0.6):
    lsb = parameters.lsb
    span = 2 ** (converter.BITS - 1) + RAMP_OVERRANGE_LSB
    count = 2 * span * RAMP_POINTS_PER_LSB
    values = (np.arange(count) + 0.5) / RAMP_POINTS_PER_LSB * lsb - span * lsb
    codes = convert_signal(parameters, values, np.zeros(count), seed, common_mode)
    return figures.dnl_figures(codes)


def all_figures(parameters, common_mode=0.6):
    result = {"sndr_db": sine_sndr(parameters, NYQUIST_CYCLES, 11, common_mode),
              "sndr_3mhz_db": sine_sndr(parameters, CYCLES_3MHZ, 12, common_mode)}
    result.update(ramp_figures(parameters, 13, common_mode))
    return result
