"""Figures of a channel bench, read from the waveforms that its deck wrote in the run folder."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

BITS = [f"v(dout{bit})" for bit in range(7, -1, -1)]
SINE_FRAMES, SINE_CYCLES = 32, 15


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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["sine", "ripple"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    waves = measure.read_waves(Path(arguments.folder) / "waves.txt")
    figures = {"sine": sine, "ripple": ripple}[arguments.bench](waves, vdda, vddd)
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"channel_post: {error}")
