"""Behavioural model of the WICA conversion, decision by decision as the controller switches the DAC."""

from dataclasses import dataclass, field

import numpy as np

# DAC HALVES
# Switching halves of one side in control order: ctl 2k+1 is half a of C(k), ctl 2k half b,
# ctl1 is C0a. C0b (ctl0) never switches and only adds to the total.
HALVES = ("6a", "6b", "5a", "5b", "4a", "4b", "3a", "3b", "2a", "2b", "1a", "1b", "0a")
UNITS = np.array([32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1], dtype=float)
CONTROLS = tuple(13 - index for index in range(len(HALVES)))
FULL_UNITS = 128

BITS = 8
LSB_UNITS = 1  # one unit of one side moves the differential input by one LSB


def half_index(name):
    return HALVES.index(name)


def capacitor_halves(k):
    """Indices of halves a and b of C(k), k = 1 to 6."""
    return half_index(f"{k}a"), half_index(f"{k}b")


# Tracking state: C6a at vref, everything else at vss.
TRACK = np.zeros(len(HALVES), dtype=bool)
TRACK[half_index("6a")] = True


@dataclass
class Parameters:
    """Everything the conversion needs; the defaults are an ideal converter.

    Weights are in units of 1/128 of a side's whole top-plate capacitance, parasitic included,
    so a half of weight w moves its top plate by w/128 of its bottom-plate step.
    """

    weights_p: np.ndarray = field(default_factory=lambda: UNITS.copy())
    weights_n: np.ndarray = field(default_factory=lambda: UNITS.copy())
    vref: float = 0.9
    offset_common_modes: tuple = (0.6,)       # V
    offsets: tuple = (0.0,)                   # V, input trip point at each common mode
    comparator_noise: float = 0.0             # V rms at the input, per decision
    sampled_noise: float = 0.0                # V rms of the differential held input (kT/C of both sides)
    distortion: tuple = (0.0, 1.0, 0.0, 0.0, 0.0)   # held = a0 + a1 v + a3 v^3 + b1 s + b3 v^2 s
    supply_coupling: float = 0.0              # V of differential top plate per V of vdda and vddd

    def __post_init__(self):
        self.weights_p = np.asarray(self.weights_p, dtype=float)
        self.weights_n = np.asarray(self.weights_n, dtype=float)
        for weights in (self.weights_p, self.weights_n):
            if weights.shape != UNITS.shape or not np.all(np.isfinite(weights)):
                raise ValueError(f"13 finite half weights a side are needed, got {weights}")
        if len(self.offset_common_modes) != len(self.offsets) or not self.offsets:
            raise ValueError("one offset for each common mode is needed")
        if np.any(np.diff(self.offset_common_modes) <= 0):
            raise ValueError("offset common modes must rise")
        if len(self.distortion) != 5:
            raise ValueError("distortion takes a0, a1, a3, b1 and b3")

    @property
    def lsb(self):
        return 2 * self.vref / 2 ** BITS

    def offset(self, common_mode):
        """Comparator trip point at the given common modes, linear between the measured ones."""
        return np.interp(common_mode, self.offset_common_modes, self.offsets)

    def alpha(self, side="p"):
        """Gain of a side's DAC: its switching weight against the 127 units that it should be."""
        weights = self.weights_p if side == "p" else self.weights_n
        return weights.sum() / UNITS.sum()


def _step_up(at_vref, k):
    """L to M (half a to vref), else M to H (half b to vref)."""
    a, b = capacitor_halves(k)
    low = ~at_vref[:, a]
    at_vref[:, b] |= ~low
    at_vref[:, a] = True


def _step_down(at_vref, k):
    """H to M (half b to vss), else M to L (half a to vss)."""
    a, b = capacitor_halves(k)
    high = at_vref[:, b].copy()
    at_vref[:, b] = False
    at_vref[:, a] &= high


def _apply_step(bit, value, state_p, state_n, rows):
    """Controller's DAC step after bit `bit` was decided (or forced) as `value`, on the given rows."""
    if bit == 7:
        lower = np.where(value, 1, 0)  # N is lower when D7 = 1
        for side, state in ((1, state_n), (0, state_p)):
            pick = rows & (lower == side)
            if not pick.any():
                continue
            part = state[pick]
            for k in range(1, 7):
                _step_up(part, k)
            part[:, half_index("0a")] = True
            state[pick] = part
    elif bit == 6:
        for side_is_p, state in ((True, state_p), (False, state_n)):
            pick = rows & (value == side_is_p)
            part = state[pick]
            _step_down(part, 6)
            state[pick] = part
    elif 1 <= bit <= 5:
        for side_is_n, state in ((True, state_n), (False, state_p)):
            pick = rows & (value == side_is_n)
            part = state[pick]
            _step_up(part, bit)
            state[pick] = part


def top_plates(held, parameters, state_p, state_n, common_mode, vref_now=None):
    """Top-plate voltages of both sides for a DAC state, from the held differential input."""
    vref = parameters.vref if vref_now is None else vref_now
    moved_p = (state_p.astype(float) - TRACK) @ parameters.weights_p / FULL_UNITS
    moved_n = (state_n.astype(float) - TRACK) @ parameters.weights_n / FULL_UNITS
    top_p = common_mode + held / 2 + vref * moved_p
    top_n = common_mode - held / 2 + vref * moved_n
    return top_p, top_n


def convert(held, parameters, common_mode=0.6, test_code=0, rng=None, disturbance=None):
    """Codes of the held differential inputs (V), or in test mode the raw decisions (0 or 1).

    test_code X forces the bits of X above its lowest set bit j as if decided, fires the comparator
    once at bit j and returns that decision, as the controller does; X = 0 converts normally.
    disturbance, if given, is an array (inputs x 8) of differential top-plate voltage added at
    decisions D7 to D0.
    """
    held = np.atleast_1d(np.asarray(held, dtype=float))
    count = held.size
    common_mode = np.broadcast_to(np.asarray(common_mode, dtype=float), (count,))
    if not 0 <= test_code < 2 ** BITS:
        raise ValueError(f"test code {test_code} is not an 8-bit code")
    if rng is None:
        rng = np.random.default_rng(1)
    state_p = np.tile(TRACK, (count, 1))
    state_n = np.tile(TRACK, (count, 1))
    code = np.zeros(count, dtype=int)
    lowest = (test_code & -test_code).bit_length() - 1 if test_code else -1
    everyone = np.ones(count, dtype=bool)

    for column, bit in enumerate(range(BITS - 1, -1, -1)):
        if bit < lowest:
            break
        if bit > lowest >= 0:
            forced = np.full(count, bool((test_code >> bit) & 1))
            _apply_step(bit, forced, state_p, state_n, everyone)
            continue
        top_p, top_n = top_plates(held, parameters, state_p, state_n, common_mode)
        difference = top_p - top_n - parameters.offset((top_p + top_n) / 2)
        if parameters.comparator_noise:
            difference = difference + rng.normal(0.0, parameters.comparator_noise, count)
        if disturbance is not None:
            difference = difference + disturbance[:, column]
        decision = difference > 0
        if bit == lowest:
            return decision.astype(int)
        code |= decision.astype(int) << bit
        _apply_step(bit, decision, state_p, state_n, everyone)
    return code


def transition(parameters, test_code, common_mode=0.6):
    """Differential input (V) at which the test-mode decision of code X turns to 1, the transition into X."""
    if not 0 < test_code < 2 ** BITS:
        raise ValueError(f"test code {test_code} has no transition")
    lowest = (test_code & -test_code).bit_length() - 1
    state_p, state_n = TRACK[None, :].copy(), TRACK[None, :].copy()
    for bit in range(BITS - 1, lowest, -1):
        _apply_step(bit, np.array([bool((test_code >> bit) & 1)]), state_p, state_n, np.ones(1, dtype=bool))
    top_p, top_n = top_plates(0.0, parameters, state_p, state_n, common_mode)
    return float(parameters.offset((top_p + top_n) / 2)[0] - (top_p - top_n)[0])


def sample(differential, parameters, slope=None, rng=None):
    """Held differential input: switch distortion and kT/C on the input at the sampling instant.

    slope is the differential input's rate of change at that instant (V/s), zero for DC inputs.
    """
    v = np.asarray(differential, dtype=float)
    s = np.zeros_like(v) if slope is None else np.asarray(slope, dtype=float)
    a0, a1, a3, b1, b3 = parameters.distortion
    held = a0 + a1 * v + a3 * v ** 3 + b1 * s + b3 * v ** 2 * s
    if parameters.sampled_noise:
        if rng is None:
            rng = np.random.default_rng(2)
        held = held + rng.normal(0.0, parameters.sampled_noise, v.shape)
    return held


def ideal_code(differential, vref=0.9):
    """Code of an ideal converter: floor of the input in LSB plus 128, clipped to 0 to 255."""
    lsb = 2 * vref / 2 ** BITS
    return np.clip(np.floor(np.asarray(differential) / lsb) + 2 ** (BITS - 1), 0, 2 ** BITS - 1).astype(int)
