#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "wica_ctrl"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
POWER_FRAMES = 128
IDLE_CYCLES = 3000
# figure: cycles between requests, 12 for a request held high, 0 for none
WORKLOADS = {"power_uw": 12, "power_5msps_uw": 24, "power_1msps_uw": 120, "idle_power_uw": 0}
MIN_ANNOTATED = 0.9   # share of the netlist's pins that the VCD must annotate
CHECK_PS = 2000       # bench checks after each edge, past the routed clock-to-output delay


class FlowError(Exception):
    pass


# REPORT READERS
# Each reader takes the text of one report and raises FlowError when its line is missing or garbled.

def worst_slack(text, side):
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {side}: {values[0]!r}")


def drc_violations(text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("no DRT-0199 violation count in the detailed-route log")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("detailed routing did not complete")
    return int(counts[-1])


def antenna_violations(text):
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("expected one ANT-0002 and one ANT-0001 line from check_antennas")
    return max(int(nets[0]), int(pins[0]))


def annotated_share(text):
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(annotated) != 1 or len(missing) != 1:
        raise FlowError("no activity annotation report")
    total = int(annotated[0]) + int(missing[0])
    if total == 0:
        raise FlowError("the activity annotation report counts no pins")
    return int(annotated[0]) / total


def total_power_uw(text):
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.M)
    if not match:
        raise FlowError("no Total line in the power report")
    try:
        parts = [float(value) for value in match.groups()]
    except ValueError:
        raise FlowError(f"unreadable Total line: {match.group(0)!r}")
    internal, switching, leakage, total = parts
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"power report does not add up: {match.group(0)!r}")
    return total * 1e6


def simulation_failures(text, frames, cycles):
    counts = re.findall(r"^failures = (\d+)$", text, re.M)
    if len(counts) != 1 or "$finish called" not in text:
        raise FlowError("the gate-level run did not reach its end")
    if not re.search(rf"^power frames = {frames}$", text, re.M):
        raise FlowError(f"the gate-level run did not convert {frames} frames")
    if not re.search(rf"^power cycles = {cycles}$", text, re.M):
        raise FlowError(f"the gate-level run did not cover {cycles} cycles")
    return int(counts[0])


def workload(period):
    """Plusargs of ctrl_bench's power workload, and the frames and cycles that its run must report."""
    if period == 0:
        return ["+request_period=0", f"+idle_cycles={IDLE_CYCLES}"], 0, IDLE_CYCLES
    if period < 12:
        raise FlowError(f"a request every {period} cycles is faster than a frame")
    return [f"+request_period={period}", f"+power_frames={POWER_FRAMES}"], POWER_FRAMES, POWER_FRAMES * period


def simulation_delays(sdf):
    """The SDF without what Icarus can't annotate: the header's operating conditions, which give
    no typical value, and wires into top-level ports, which have no cell pin (about 1 ps each)."""
    kept = []
    for line in sdf.splitlines():
        if re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) ", line):
            continue
        if re.match(r"\s*\(INTERCONNECT \S+ [^\s/]+ \(", line):
            continue
        kept.append(line)
    if not any("(IOPATH" in line for line in kept):
        raise FlowError("the SDF holds no cell delays")
    return "\n".join(kept) + "\n"


def routed_sdf(sdf, liberty):
    """The committed form of one corner's SDF: the delays that Icarus annotates, without the date
    line, which would make two runs of the flow differ, and with a first line naming its writer."""
    kept = [line for line in simulation_delays(sdf).splitlines() if not re.match(r"\s*\(DATE ", line)]
    return f"// Written by make routed (flow/flow.py) with {liberty}\n" + "\n".join(kept) + "\n"


def routed_netlist(netlist):
    if not re.search(r"^module wica_ctrl\b", netlist, re.M) or "endmodule" not in netlist:
        raise FlowError("the routed netlist holds no module wica_ctrl")
    return "// Written by make routed (flow/flow.py), the routed netlist 6_final.v\n" + netlist


def annotation_errors(log):
    errors = re.findall(r"^SDF ERROR: .*$", log, re.M)
    if errors:
        raise FlowError(f"the routed delays were not all annotated: {errors[0]}")


def worst_slacks(slack):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not slack:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slack.values()), min(hold for _, hold in slack.values())


# STEPS
def run(command, log, env=None, cwd=None):
    """env adds variables to the caller's, and a value of None removes one."""
    merged = {key: value for key, value in {**os.environ, **(env or {})}.items() if value is not None}
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=merged, cwd=cwd).returncode
    if status != 0:
        raise FlowError(f"{command[0]} failed with status {status}, see {log}")
    return Path(log).read_text(errors="replace")


def openroad(script, log, **variables):
    return run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / script)], log,
               env={key.upper(): str(value) for key, value in variables.items()})


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for path in [kit / "lib" / name for name in CORNER_LIBS.values()] + [kit / "verilog/sg13g2_stdcell.v"]:
        if not path.is_file():
            raise FlowError(f"missing kit file {path}")
    libs = {corner: kit / "lib" / name for corner, name in CORNER_LIBS.items()}
    sdc = FLOW / "wica_ctrl.sdc"

    # ROUTED LAYOUT
    # The stock flow's make tracks the RTL and the SDC but not config.mk or the hook scripts, so it
    # would keep a layout that a settings change left stale. Every run starts from an empty folder.
    for stale in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / stale, ignore_errors=True)
    # The stock flow's steps race under a parallel make, so it never joins the job server of a make
    # that called this script.
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"], work / "make.log",
        env={"MAKEFLAGS": None, "MFLAGS": None})
    results = work / "results/ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs/ihp-sg13g2" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    figures = {"drc_violations": drc_violations((logs / "5_2_route.log").read_text(errors="replace"))}

    # TIMING, ONE CORNER AT A TIME
    slack = {}
    for corner in ("slow", "fast"):
        extra = {"wica_antenna": 1} if corner == "slow" else {}
        text = openroad("timing.tcl", work / f"timing_{corner}.log", wica_lib=libs[corner],
                        wica_results=results, wica_sdc=sdc, **extra)
        slack[corner] = (worst_slack(text, "max"), worst_slack(text, "min"))
        if corner == "slow":
            figures["antenna_violations"] = antenna_violations(text)

    # ROUTED VIEWS
    # The channel benches simulate these files as committed in rtl/routed. The build writes them
    # into build/routed, where the sign-off run compares them, and the flow bench into its own folder.
    routed = work / "routed" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/routed"
    routed.mkdir(parents=True, exist_ok=True)
    for stale in routed.iterdir():
        stale.unlink()
    for corner, liberty in libs.items():
        sdf = work / f"wica_ctrl_{corner}_full.sdf"
        openroad("sdf.tcl", work / f"sdf_{corner}.log", wica_lib=liberty, wica_results=results,
                 wica_sdc=sdc, wica_sdf=sdf)
        (routed / f"wica_ctrl_{corner}.sdf").write_text(routed_sdf(sdf.read_text(), liberty.name))
    (routed / "wica_ctrl.v").write_text(routed_netlist((results / "6_final.v").read_text()))

    # GATE-LEVEL ACTIVITY AND POWER AT TYPICAL, ONE WORKLOAD A RUN
    gate_sdf = routed / "wica_ctrl_typical.sdf"
    models = kit / "verilog"
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(work / "gates.vvp"),
         str(ROOT / "benches/ctrl_bench.sv"), str(routed / "wica_ctrl.v"),
         str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")], work / "gates_build.log")
    gate_failures = 0
    shares = []
    for figure, period in WORKLOADS.items():
        name = figure.removesuffix("_uw")
        vcd = work / f"{name}.vcd"
        plusargs, frames, cycles = workload(period)
        text = run(["vvp", "-n", str(work / "gates.vvp"), f"+sdf={gate_sdf}", f"+vcd={vcd}", f"+check_ps={CHECK_PS}",
                    *plusargs], work / f"gates_{name}.log", cwd=work)
        annotation_errors(text)
        gate_failures += simulation_failures(text, frames, cycles)

        text = openroad("power.tcl", work / f"{name}.log", wica_lib=libs["typical"], wica_results=results,
                        wica_sdc=sdc, wica_vcd=vcd, wica_scope="ctrl_bench/dut")
        share = annotated_share(text)
        if share < MIN_ANNOTATED:
            raise FlowError(f"the VCD of {name} annotates only {share:.0%} of the pins")
        shares.append(share)
        figures[figure] = total_power_uw(text)

    for corner, (setup, hold) in slack.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["setup_slack_ns"], figures["hold_slack_ns"] = worst_slacks(slack)
    figures["gate_failures"] = gate_failures
    figures["activity_annotated_pct"] = round(100 * min(shares), 1)
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if figures["gate_failures"]:
        print("flow: the routed netlist failed its own bench", file=sys.stderr)
        sys.exit(1)
