#!/usr/bin/env python3
"""Channel power at typical against conversion rate, from the results of a sign-off run."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

# (part, rate in MS/s): row of the sign-off, and the bench figure that stands in where a run has no row.
# channel_sine runs at every corner, so only its row tells the typical value.
POINTS = {
    ("analog", 10): ("power_analog", None),
    ("analog", 5): ("power_analog_5msps", "channel_rate.power_5msps_uw"),
    ("analog", 1): ("power_analog_1msps", "channel_rate.power_1msps_uw"),
    ("controller", 10): ("power_controller", "flow.power_uw"),
    ("controller", 5): ("power_controller_5msps", "flow.power_5msps_uw"),
    ("controller", 1): ("power_controller_1msps", "flow.power_1msps_uw"),
}
IDLE = ("ctrl_idle_power", "flow.idle_power_uw")
RATES = [1, 5, 10]
GOALS = {10: 300, 1: 50}   # channel power in uW at a rate in MS/s


class ResultError(Exception):
    pass


def read_values(path):
    """Rows of a values.csv, each with its values by where; rows and figures of a report.json; or,
    for BENCH=LOG, the figures that one bench run printed as 'name = value' (flow=.../flow/tt/command.log)."""
    bench, _, named = str(path).rpartition("=")
    if bench:
        return {}, bench_figures(bench, Path(named))
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultError(f"can't read {path}: {error}") from None
    rows, figures = {}, {}
    if path.suffix == ".json":
        try:
            found = json.loads(text)["figures"]
            numbers = {name: float(value) for name, value in found.items() if value is not None}
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise ResultError(f"{path} holds no figures: {error}") from None
        for name, value in numbers.items():
            if name.startswith("spec."):
                rows[name[5:]] = {"worst": value}
            else:
                figures[name] = value
        return rows, figures
    table = list(csv.reader(text.splitlines()))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise ResultError(f"{path} is no values.csv of a sign-off run")
    for line in table[1:]:
        try:
            rows.setdefault(line[0], {})[line[1]] = float(line[2])
        except (IndexError, ValueError):
            raise ResultError(f"{path}: can't read the line {','.join(line)}") from None
    return rows, figures


def bench_figures(bench, path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultError(f"can't read {path}: {error}") from None
    found = re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)
    if not found:
        raise ResultError(f"{path} holds no figure of {bench}")
    try:
        return {f"{bench}.{name}": float(value) for name, value in found}
    except ValueError as error:
        raise ResultError(f"{path}: {error}") from None


def typical(values, row):
    """The row's value at tt, or its only value where the row was judged once."""
    if "tt" in values:
        return values["tt"]
    if len(values) == 1:
        return next(iter(values.values()))
    raise ResultError(f"row {row} has no value at tt among {', '.join(values)}")


def collect(paths):
    """Power in uW of each point and of the parked controller, from one or more result files."""
    found = {}
    for path in paths:
        rows, figures = read_values(path)
        for key, (row, figure) in {**POINTS, "idle": IDLE}.items():
            value = typical(rows[row], row) if row in rows else figures.get(figure) if figure else None
            if value is None:
                continue
            if key in found and abs(found[key] - value) > 1e-9 * max(1.0, abs(value)):
                raise ResultError(f"{row} is {found[key]:.5g} in one result and {value:.5g} in {path}")
            found[key] = value
    missing = [POINTS.get(key, IDLE)[0] for key in [*POINTS, "idle"] if key not in found]
    if missing:
        raise ResultError(f"no figure for {', '.join(missing)} in {', '.join(map(str, paths))}")
    return found


def draw(found, out, run):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    analog = [found[("analog", rate)] for rate in RATES]
    controller = [found[("controller", rate)] for rate in RATES]
    total = [a + c for a, c in zip(analog, controller)]

    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    axes.plot(RATES, total, "o-", color="C3", label="channel")
    axes.plot(RATES, controller, "s-", color="C0", label="controller, routed")
    axes.plot(RATES, analog, "^-", color="C2", label="analog, transistors")
    axes.axhline(found["idle"], color="0.5", linestyle="--", linewidth=0.8, label="controller parked")
    axes.plot(list(GOALS), list(GOALS.values()), "v", color="0.3", linestyle="none", label="goal of the channel")
    for rate, value in zip(RATES, total):
        axes.annotate(f"{value:.1f}", (rate, value), textcoords="offset points", xytext=(-6, 5), ha="right", fontsize=8)
    top = max(*total, *GOALS.values()) * 1.15
    axes.set(xlabel="conversion rate (MS/s)", ylabel="power at tt (uW)", xlim=(0, 10.5), ylim=(0, top))
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title("WICA channel power against conversion rate" + (f"\n{run}" if run else ""), fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", nargs="+", help="report.json or spec/values.csv of a sign-off run, or BENCH=LOG of one bench run")
    parser.add_argument("--run", default="", help="name of the run, printed under the title")
    parser.add_argument("--out", default="doc/power_rate.png")
    arguments = parser.parse_args()
    found = collect(arguments.results)
    draw(found, arguments.out, arguments.run)
    for rate in RATES:
        analog, controller = found[("analog", rate)], found[("controller", rate)]
        print(f"{rate} MS/s: analog {analog:.4g} uW, controller {controller:.4g} uW, channel {analog + controller:.4g} uW")
    print(f"controller parked: {found['idle']:.4g} uW")


if __name__ == "__main__":
    try:
        main()
    except ResultError as error:
        sys.exit(f"plot_power: {error}")
