"""Figures of a channel bench, read from the waveforms that its deck wrote in the run folder."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BITS = [f"v(dout{bit})" for bit in range(7, -1, -1)]
SINE_FRAMES, SINE_CYCLES = 32, 15
PERIOD = 1 / 120e6
FRAME = 12
RATES = {24: "5msps", 120: "1msps"}   # request period in cycles
SUPPLIES = [("i(vvdda)", "SIGNOFF_VDD"), ("i(vvref)", "SIGNOFF_VREF"), ("i(vvddd)", "SIGNOFF_VDDD")]


def channel_codes(waves, vddd):
    return measure.codes_from_bus(waves, BITS, "v(dout_valid)", vddd / 2)


def margins_ns(waves, vdda, vddd):
    margins = measure.decision_margins(waves, "v(xdut.clk_in)", "v(xdut.comp_clk)", "v(xdut.xcomp.sa_p)",
                                       "v(xdut.xcomp.sa_n)", "v(xdut.decision_in)", vdda, vddd / 2)
    return [margin * 1e9 for margin in margins]


def margin_ns(waves, vdda, vddd):
    return min(margins_ns(waves, vdda, vddd))


def d7_delay_ps(waves, vddd):
    delays = measure.d7_clock_delays(waves, "v(xdut.sample)", "v(xdut.comp_clk)", vddd / 2)
    return min(delays) * 1e12


def sine(waves, vdda, vddd):
    codes, _ = channel_codes(waves, vddd)
    if len(codes) < SINE_FRAMES:
        raise measure.MeasureError(f"{len(codes)} conversions, {SINE_FRAMES} needed")
    codes = codes[:SINE_FRAMES]
    print("codes: " + " ".join(map(str, codes)))
    figures = measure.tone_figures(codes, SINE_CYCLES)
    return {"sndr_db": figures["sndr_db"], "sfdr_db": figures["sfdr_db"], "decision_margin_ns": margin_ns(waves, vdda, vddd),
            "d7_clock_delay_ps": d7_delay_ps(waves, vddd)}


def ripple(waves, vdda, vddd, count=16):
    codes, _ = channel_codes(waves, vddd)
    if len(codes) < count:
        raise measure.MeasureError(f"{len(codes)} conversions, {count} needed")
    print("codes: " + " ".join(map(str, codes[:count])))
    return {"spread_lsb": measure.spread(codes[:count]), "decision_margin_ns": margin_ns(waves, vdda, vddd)}


def request_periods(waves, vddd):
    """Whole request periods as start, stop and length in cycles, and every request's rise."""
    rises = measure.crossings(measure.column(waves, "time"), measure.column(waves, "v(request)"), vddd / 2, True)
    if rises.size < 2:
        raise measure.MeasureError(f"{rises.size} requests, no whole request period")
    periods = []
    for start, stop in zip(rises[:-1], rises[1:]):
        cycles = round((stop - start) / PERIOD)
        if abs(stop - start - cycles * PERIOD) > PERIOD / 4 or cycles not in RATES:
            raise measure.MeasureError(f"request period of {(stop - start) * 1e9:.2f} ns "
                                       f"is none of {sorted(RATES)} cycles")
        periods.append((start, stop, cycles))
    return periods, rises


def check_frames(rises, valid_rises, end):
    """Exactly one dout_valid pulse twelve cycles after each request, and none elsewhere."""
    expected = rises + FRAME * PERIOD
    expected = expected[expected < end - PERIOD / 2]
    unmatched = list(valid_rises)
    for instant in expected:
        near = [rise for rise in unmatched if abs(rise - instant) < PERIOD / 2]
        if len(near) != 1:
            request_ns = (instant - FRAME * PERIOD) * 1e9
            raise measure.MeasureError(f"{len(near)} conversions where the request at {request_ns:.1f} ns asked for one")
        unmatched.remove(near[0])
    if unmatched:
        instants = ", ".join(f"{rise * 1e9:.1f}" for rise in unmatched)
        raise measure.MeasureError(f"conversions nobody asked for at {instants} ns")
    return expected.size


def average_power_uw(waves, supplies, windows):
    """Power drawn from the supplies, averaged over the time of all windows together."""
    time = measure.column(waves, "time")
    energy = duration = 0.0
    for start, stop in windows:
        inside = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        drawn = np.zeros_like(inside)
        for current, volts in supplies:
            drawn -= volts * np.interp(inside, time, measure.column(waves, current))
        energy += float(np.trapezoid(drawn, inside))
        duration += stop - start
    return energy / duration * 1e6


def rate(waves, vddd, supplies, tolerance=1):
    """Power over the request periods of each rate after its first, and the codes of a DC input.

    supplies pairs each supply current with its voltage, vref's being the DAC's full scale.
    """
    periods, rises = request_periods(waves, vddd)
    time = measure.column(waves, "time")
    codes, _ = channel_codes(waves, vddd)
    valid_rises = measure.crossings(time, measure.column(waves, "v(dout_valid)"), vddd / 2, True)
    count = check_frames(rises, valid_rises, time[-1])
    if len(codes) != count:
        raise measure.MeasureError(f"{len(codes)} codes of {count} conversions")

    differential = measure.column(waves, "v(inp_source)") - measure.column(waves, "v(inn_source)")
    if np.ptp(differential) > 1e-6:
        raise measure.MeasureError("the input is not DC")
    vref = dict(supplies)["i(vvref)"]
    expected = 128 + math.floor(differential[0] / (2 * vref / 256))
    print("codes: " + " ".join(map(str, codes)) + f" (input in code {expected})")
    wrong = [code for code in codes if abs(code - expected) > tolerance]
    if wrong:
        raise measure.MeasureError(f"codes {wrong} of a DC input in code {expected}")

    # The first period after reset drew a quarter less than the next, so each rate's first is left out.
    figures = {}
    for cycles, name in RATES.items():
        measured = [(start, stop) for start, stop, length in periods if length == cycles][1:]
        if not measured:
            raise measure.MeasureError(f"no request period of {cycles} cycles after the first")
        figures[f"power_{name}_uw"] = average_power_uw(waves, supplies, measured)

    # parked from the cycle after dout_valid to the next request
    parked = [(start + (FRAME + 1) * PERIOD, stop) for start, stop, length in periods if length == max(RATES)][1:]
    figures["parked_uw"] = average_power_uw(waves, supplies, parked)
    return figures


def supply_volts(environment):
    try:
        return [(current, float(environment[name])) for current, name in SUPPLIES]
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"no supply voltage {error}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["sine", "ripple", "rate"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    waves = measure.read_waves(Path(arguments.folder) / "waves.txt")
    if arguments.bench == "rate":
        figures = rate(waves, vddd, supply_volts(os.environ))
    else:
        figures = {"sine": sine, "ripple": ripple}[arguments.bench](waves, vdda, vddd)
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"channel_post: {error}")
