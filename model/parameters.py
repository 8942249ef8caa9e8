"""Model parameters simulated from the block decks at the run's corner and mismatch sample."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .converter import HALVES, Parameters

ROOT = Path(__file__).resolve().parents[1]
DECKS = ("model_dac", "model_comparator", "model_bootstrap")
# ngspice processes of a run: deck and the variable that selects its part, if any
RUNS = (("model_dac", "upper_halves"), ("model_dac", "lower_halves"), ("model_comparator", "offset_search"),
        ("model_comparator", "noise_estimate"), ("model_bootstrap", None))
BOLTZMANN = 1.380649e-23

# The sine of the bootstrap deck
SINE_FREQUENCY = 4.6875e6
SINE_AMPLITUDE = 0.8   # differential peak, V
FRAMES = 8


class ParameterError(Exception):
    pass


# DECKS

def deck_text(name, header, netlist):
    """The block deck with the run's models and cells in front of its body."""
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    return f"{body[0]}\n.include {header}\n.include {netlist}\n{body[1]}"


def log_stem(name, part=None):
    return name if part is None else f"{name}_{part}"


def read_logs(folder):
    """The deck logs of a run, the parts of a deck joined."""
    texts = dict.fromkeys(DECKS, "")
    for name, part in RUNS:
        texts[name] += (Path(folder) / f"{log_stem(name, part)}.log").read_text(errors="replace")
    return texts


def run_deck(name, folder, header, netlist, part=None):
    """One ngspice process on a deck; part, when given, is defined as a variable for the deck's control block."""
    stem = log_stem(name, part)
    deck = folder / f"{stem}.sp"
    deck.write_text(deck_text(name, header, netlist))
    log = folder / f"{stem}.log"
    command = ["ngspice", "-b"] + ([] if part is None else ["-D", part]) + [deck.name]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"^\s*Error|[Ee]rror:|Timestep too small|simulation\(s\) aborted", text, re.M):
        raise ParameterError(f"ngspice failed in {name}; see {log}")
    return text


def read_values(text, names, deck):
    """Values printed as 'name = number', each exactly once; a name that is missing or unreadable fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ParameterError(f"{deck} printed {name} {len(found)} times, once expected")
        try:
            value = float(found[0])
        except ValueError:
            raise ParameterError(f"{deck} printed {name} = {found[0]}, not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{deck} printed {name} = {value}")
        values[name] = value
    return values


# DAC

def dac_parameters(text):
    """Half weights of both sides (units of 1/128 of the whole top plate), plate capacitances and coupling.

    Run c of the deck has the halves of controls 13 down to c at vref; run 14 has none.
    """
    controls = range(14, 0, -1)
    names = [f"vref_share_{side}_{control}" for side in "pn" for control in controls]
    names += ["top_cap_p", "top_cap_n", "coupling_vdda", "coupling_vddd"]
    values = read_values(text, names, "model_dac")
    weights = {}
    for side in "pn":
        shares = np.array([values[f"vref_share_{side}_{control}"] for control in controls])
        weights[side] = np.diff(shares) * 128
        if weights[side].size != len(HALVES) or np.any(weights[side] <= 0):
            raise ParameterError(f"side {side} half weights {weights[side]} are not all positive")
    capacitances = values["top_cap_p"], values["top_cap_n"]
    if not all(1e-12 < capacitance < 5e-12 for capacitance in capacitances):
        raise ParameterError(f"top-plate capacitances {capacitances} F are outside 1 to 5 pF")
    return weights["p"], weights["n"], capacitances, values["coupling_vdda"] + values["coupling_vddd"]


# COMPARATOR

def comparator_parameters(text):
    """Trip points (V) at the deck's common modes and the largest noise estimate (V rms)."""
    found = re.findall(r"^offset_common_modes = (.+)$", text, re.M)
    if len(found) != 1:
        raise ParameterError("model_comparator printed no common modes")
    try:
        common_modes = [float(word) for word in found[0].split()]
    except ValueError:
        raise ParameterError(f"model_comparator common modes '{found[0]}' are not numbers") from None
    count = len(common_modes)
    values = read_values(text, [f"offset_v_{k}" for k in range(count)] + [f"noise_v_{k}" for k in range(count)],
                         "model_comparator")
    offsets = [values[f"offset_v_{k}"] for k in range(count)]
    if any(abs(offset) > 0.0510 for offset in offsets):
        raise ParameterError(f"trip points {offsets} V reach the end of the search range")
    noise = max(values[f"noise_v_{k}"] for k in range(count))
    if not 0 < noise < 0.01:
        raise ParameterError(f"comparator noise estimate {noise} V is not plausible")
    return tuple(common_modes), tuple(offsets), noise


# SAMPLING SWITCH

def distortion_fit(times, held, frequency=SINE_FREQUENCY, amplitude=SINE_AMPLITUDE):
    """Least-squares held = a0 + a1 v + a3 v^3 + b1 s + b3 v^2 s, with the input v and its slope s at each instant."""
    times, held = np.asarray(times, float), np.asarray(held, float)
    if times.size != held.size or times.size < 6:
        raise ParameterError(f"{times.size} sampling instants and {held.size} held values, 6 or more pairs needed")
    phase = 2 * np.pi * frequency * times
    v, s = amplitude * np.sin(phase), amplitude * 2 * np.pi * frequency * np.cos(phase)
    basis = np.column_stack([np.ones_like(v), v, v ** 3, s, v ** 2 * s])
    coefficients, *_ = np.linalg.lstsq(basis, held, rcond=None)
    if not 0.9 < coefficients[1] < 1.1:
        raise ParameterError(f"held gain {coefficients[1]:.4f} is not near 1")
    return tuple(float(value) for value in coefficients)


def bootstrap_parameters(text):
    names = [f"sample_time_{k}" for k in range(FRAMES)] + [f"held_{k}" for k in range(FRAMES)]
    values = read_values(text, names, "model_bootstrap")
    times = [values[f"sample_time_{k}"] for k in range(FRAMES)]
    held = [values[f"held_{k}"] for k in range(FRAMES)]
    return distortion_fit(times, held)


# ALL BLOCKS

def simulate(folder, environment=None, jobs=1):
    """Runs the three block decks and returns the model's Parameters and a table of what they hold."""
    environment = os.environ if environment is None else environment
    try:
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        temperature = float(environment["SIGNOFF_TEMP"]) + 273.15
        vref = float(environment.get("SIGNOFF_VREF", 0.9))
    except (KeyError, ValueError) as error:
        raise ParameterError(f"the run's environment lacks {error}") from None
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outputs = list(pool.map(lambda run: run_deck(run[0], folder, header, netlist, run[1]), RUNS))
    texts = dict.fromkeys(DECKS, "")
    for (name, _), text in zip(RUNS, outputs):
        texts[name] += text
    return build(texts, temperature, vref)


def build(texts, temperature, vref=0.9):
    weights_p, weights_n, capacitances, coupling = dac_parameters(texts["model_dac"])
    common_modes, offsets, noise = comparator_parameters(texts["model_comparator"])
    distortion = bootstrap_parameters(texts["model_bootstrap"])
    sampled_noise = math.sqrt(BOLTZMANN * temperature * (1 / capacitances[0] + 1 / capacitances[1]))
    parameters = Parameters(weights_p=weights_p, weights_n=weights_n, vref=vref, offset_common_modes=common_modes,
                            offsets=offsets, comparator_noise=noise, sampled_noise=sampled_noise,
                            distortion=distortion, supply_coupling=coupling)
    table = {"gain_error_p_pct": (parameters.alpha("p") - 1) * 100, "gain_error_n_pct": (parameters.alpha("n") - 1) * 100,
             "top_cap_p_ff": capacitances[0] * 1e15, "top_cap_n_ff": capacitances[1] * 1e15,
             "ktc_noise_mv": sampled_noise * 1e3, "comparator_noise_estimate_mv": noise * 1e3,
             "held_gain": distortion[1], "supply_coupling_uv_per_v": coupling * 1e6}
    for common_mode, offset in zip(common_modes, offsets):
        table[f"offset_{common_mode:g}_mv".replace(".", "")] = offset * 1e3
    return parameters, table
