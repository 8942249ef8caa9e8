import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

TIMING = """\
Startpoint: decision (input port clocked by clk)
            0.034   slack (MET)
worst slack max 0.0340
worst slack min -0.1117
"""

ROUTE = """\
[INFO DRT-0199]   Number of violations = 226.
[INFO DRT-0199]   Number of violations = 64.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

ANTENNA = """\
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

ACTIVITY = """\
Annotated 1200 pin activities.
vcd          1200
unannotated   400
"""

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           9.127562e-05 4.935551e-06 1.816676e-08 9.622934e-05  44.3%
------------------------------------------------------------------------
Total                1.449480e-04 7.172682e-05 3.683545e-07 2.170433e-04 100.0%
                            66.8%        33.0%         0.2%
"""

GATES = """\
power cycles = 1536
power frames = 128
failures = 2
benches/ctrl_bench.sv:290: $finish called at 12958203 (1ps)
"""

SDF = """\
(DELAYFILE
 (DATE "Fri Dec 25 11:11:30 2026")
 (VOLTAGE 1.200::1.200)
 (TEMPERATURE 25.000::25.000)
    (INTERCONNECT _314_/Y ctl_p[1] (0.0008:0.0008:0.0008) (0.0008:0.0008:0.0008))
    (INTERCONNECT _314_/Y _316_/A1 (0.0009:0.0009:0.0009) (0.0009:0.0009:0.0009))
    (IOPATH A X (0.0700:0.0800:0.0900) (0.0600:0.0700:0.0800))
)
"""


# KNOWN ANSWERS

def test_slack_keeps_its_sign_and_side():
    assert flow.worst_slack(TIMING, "max") == pytest.approx(0.034)
    assert flow.worst_slack(TIMING, "min") == pytest.approx(-0.1117)


def test_drc_takes_the_last_iteration():
    assert flow.drc_violations(ROUTE) == 3


def test_antenna_counts_the_larger_of_nets_and_pins():
    assert flow.antenna_violations(ANTENNA) == 3


def test_annotated_share():
    assert flow.annotated_share(ACTIVITY) == pytest.approx(0.75)


def test_power_in_microwatts():
    assert flow.total_power_uw(POWER) == pytest.approx(217.0433, abs=1e-3)


def test_gate_level_failures():
    assert flow.simulation_failures(GATES, 128, 1536) == 2


IDLE = """\
power cycles = 3000
power frames = 0
failures = 0
benches/ctrl_bench.sv:374: $finish called at 25241519 (1ps)
"""


def test_idle_run_counts_cycles():
    assert flow.simulation_failures(IDLE, 0, 3000) == 0
    with pytest.raises(FlowError):
        flow.simulation_failures(IDLE, 0, 30000)
    with pytest.raises(FlowError):
        flow.simulation_failures(IDLE.replace("3000", "300"), 0, 3000)


@pytest.mark.parametrize("period, plusarg, frames, cycles", [
    (12, "+request_period=12", 128, 1536),
    (120, "+request_period=120", 128, 15360),
    (24, "+request_period=24", 128, 3072),
    (0, "+request_period=0", 0, 3000),
])
def test_workloads(period, plusarg, frames, cycles):
    plusargs, expected_frames, expected_cycles = flow.workload(period)
    assert plusarg in plusargs
    assert (expected_frames, expected_cycles) == (frames, cycles)


def test_workload_faster_than_a_frame_fails():
    with pytest.raises(FlowError):
        flow.workload(6)


def test_workload_figures_name_their_rates():
    assert flow.WORKLOADS == {"power_uw": 12, "power_5msps_uw": 24, "power_1msps_uw": 120, "idle_power_uw": 0}


def test_simulation_delays_drop_only_header_and_port_wires():
    kept = flow.simulation_delays(SDF)
    assert "VOLTAGE" not in kept and "TEMPERATURE" not in kept
    assert "ctl_p[1]" not in kept
    assert "_316_/A1" in kept and "IOPATH A X" in kept


def test_routed_sdf_drops_the_date_and_names_its_writer():
    lines = flow.routed_sdf(SDF, "sg13g2_stdcell_slow_1p08V_125C.lib").splitlines()
    assert lines[0].startswith("// Written by make routed") and "slow_1p08V_125C" in lines[0]
    assert lines[1] == "(DELAYFILE"
    assert not any("DATE" in line or "VOLTAGE" in line for line in lines)
    assert "    (IOPATH A X (0.0700:0.0800:0.0900) (0.0600:0.0700:0.0800))" in lines


def test_routed_netlist_names_its_writer():
    text = flow.routed_netlist("module wica_ctrl (clk);\n input clk;\nendmodule\n")
    assert text.startswith("// Written by make routed") and text.endswith("endmodule\n")


# WORST OF THE CORNERS, IN BOTH ORDERS

@pytest.mark.parametrize("slack", [
    {"slow": (0.10, 0.30), "fast": (0.60, -0.02)},
    {"fast": (0.60, -0.02), "slow": (0.10, 0.30)},
])
def test_worst_slacks_pick_each_side_apart(slack):
    assert flow.worst_slacks(slack) == pytest.approx((0.10, -0.02))


@pytest.mark.parametrize("slack", [
    {"slow": (-0.5, 0.2), "fast": (0.3, 0.1)},
    {"fast": (0.3, 0.1), "slow": (-0.5, 0.2)},
])
def test_worst_slacks_negative_setup(slack):
    assert flow.worst_slacks(slack) == pytest.approx((-0.5, 0.1))


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("reader, text", [
    (lambda text: flow.worst_slack(text, "max"), ""),
    (lambda text: flow.worst_slack(text, "max"), "worst slack max nan_or_what\n"),
    (lambda text: flow.worst_slack(text, "max"), "worst slack max 0.1\nworst slack max 0.2\n"),
    (flow.drc_violations, ""),
    (flow.drc_violations, "[INFO DRT-0199]   Number of violations = 0.\n"),
    (flow.antenna_violations, "[INFO ANT-0002] Found 0 net violations.\n"),
    (flow.annotated_share, "Annotated 0 pin activities.\n"),
    (flow.annotated_share, "vcd 0\nunannotated 0\n"),
    (flow.total_power_uw, POWER.replace("Total ", "Totals ")),
    (flow.total_power_uw, POWER.replace("2.170433e-04", "4.340866e-04")),
    (flow.total_power_uw, POWER.replace("1.449480e-04", "x.449480e-04")),
    (lambda text: flow.simulation_failures(text, 128, 1536), GATES.replace("$finish", "time-out")),
    (lambda text: flow.simulation_failures(text, 128, 1536), GATES.replace("128", "12")),
    (lambda text: flow.simulation_failures(text, 128, 1536), GATES.replace("1536", "1535")),
    (lambda text: flow.simulation_failures(text, 128, 1536), GATES.replace("power cycles = 1536\n", "")),
    (lambda text: flow.simulation_failures(text, 128, 1536), GATES.replace("failures = 2\n", "failures = 2\nfailures = 0\n")),
    (flow.simulation_delays, "(DELAYFILE\n (VOLTAGE 1.2::1.2)\n)\n"),
    (flow.annotation_errors, "SDF ERROR: x.sdf:12: Could not find intermodpath!\n"),
    (lambda text: flow.routed_sdf(text, "x.lib"), "(DELAYFILE\n (DATE \"today\")\n)\n"),
    (flow.routed_netlist, "module wica_ctrl_other (clk);\nendmodule\n"),
    (flow.routed_netlist, "module wica_ctrl (clk);\n"),
    (flow.worst_slacks, {}),
])
def test_missing_or_garbled_input_fails(reader, text):
    with pytest.raises(FlowError):
        reader(text)


def test_run_removes_a_variable_given_as_none(tmp_path, monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", "-j4 --jobserver-auth=fifo:/tmp/none")
    monkeypatch.setenv("WICA_KEPT", "kept")
    text = flow.run(["sh", "-c", 'echo "${MAKEFLAGS-removed} ${WICA_KEPT-removed}"'], tmp_path / "log",
                    env={"MAKEFLAGS": None})
    assert text.split() == ["removed", "kept"]
