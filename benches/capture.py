"""Time by which the decision must reach the controller's port before the capturing clock edge there."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"


class CaptureError(Exception):
    pass


def number(line, index=0):
    """A number of a report line: index 0 is the Delay column (or a lone Time), 1 the Time column."""
    try:
        return float(line.split()[index])
    except (IndexError, ValueError):
        raise CaptureError(f"unreadable report line {line.strip()!r}") from None


def capture_paths(report):
    """Each path from the decision port as (endpoint, data path, clock latency, setup, need), in ns.

    need = data path - clock latency + setup, the time by which the decision must lead the capturing
    edge at the clock port.
    """
    paths = []
    for block in report.split("Startpoint: ")[1:]:
        lines = block.splitlines()
        if not lines[0].startswith("decision (input port"):
            raise CaptureError(f"a path starts at {lines[0]!r}, not at the decision port")
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.M)
        edges = [line for line in lines if re.search(r"clock clk \((rise|fall) edge\)$", line)]
        arrival = [line for line in lines if line.strip().endswith("data arrival time")]
        pessimism = [line for line in lines if line.strip().endswith("clock reconvergence pessimism")]
        setup = [line for line in lines if line.strip().endswith("library setup time")]
        if not endpoint or len(edges) != 2 or not arrival or len(pessimism) != 1 or len(setup) != 1:
            raise CaptureError(f"incomplete path report to {endpoint[1] if endpoint else 'an unnamed endpoint'}")
        edge = number(edges[1], 1)
        data = number(arrival[0])
        latency = number(pessimism[0], 1) - edge
        setup_time = -number(setup[0])
        paths.append((endpoint[1], data, latency, setup_time, data - latency + setup_time))
    if not paths:
        raise CaptureError("the report holds no path from the decision port")
    return paths


def report(root=ROOT):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    files = {"WICA_TECH_LEF": kit / "lef/sg13g2_tech.lef", "WICA_CELL_LEF": kit / "lef/sg13g2_stdcell.lef",
             "WICA_LIB": kit / "lib" / LIBERTY, "WICA_NETLIST": root / "rtl/routed/wica_ctrl.v",
             "WICA_SDF": root / "rtl/routed/wica_ctrl_slow.sdf"}
    for path in files.values():
        if not path.is_file():
            raise CaptureError(f"missing {path}")
    done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "benches/capture.tcl")],
                          capture_output=True, text=True, env={**os.environ, **{k: str(v) for k, v in files.items()}})
    if done.returncode or "[ERROR" in done.stdout:
        raise CaptureError(f"openroad failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    paths = sorted(capture_paths(report()), key=lambda path: -path[4])
    for endpoint, data, latency, setup, need in paths:
        print(f"{endpoint:28s} data {data:.3f}  clock latency {latency:.3f}  setup {setup:.3f}  need {need:.3f} ns")
    print(f"capture_need_ns = {paths[0][4]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (CaptureError, OSError) as error:
        sys.exit(f"capture: {error}")
