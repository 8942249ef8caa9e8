import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_power  # noqa: E402
from plot_power import ResultError  # noqa: E402

CASES = Path(__file__).parent / "cases"
VALUES, REPORT = CASES / "power_values.csv", CASES / "power_report.json"


@pytest.mark.parametrize("order", [[VALUES, REPORT], [REPORT, VALUES]])
def test_points_of_a_values_file_and_a_report(order):
    found = plot_power.collect(order)
    assert [found[("analog", rate)] for rate in plot_power.RATES] == [5, 20, 40]
    assert [found[("controller", rate)] for rate in plot_power.RATES] == [20, 100, 200]
    assert found["idle"] == 10


def test_power_analog_comes_from_its_row_not_from_the_sine_figure(tmp_path):
    report = json.loads(REPORT.read_text())
    del report["figures"]["spec.power_analog"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    (tmp_path / "values.csv").write_text(VALUES.read_text().replace("power_analog,tt,40,uW,schematic\n", ""))
    with pytest.raises(ResultError) as error:
        plot_power.collect([tmp_path / "report.json", tmp_path / "values.csv"])
    assert str(error.value).split(" in ")[0] == "no figure for power_analog"


def test_missing_figure_fails():
    with pytest.raises(ResultError, match="power_controller_5msps"):
        plot_power.collect([VALUES])
    with pytest.raises(ResultError, match="power_analog_5msps"):
        plot_power.collect([REPORT])


def test_rows_of_several_corners_give_the_typical_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("power_analog,tt,40", "power_analog,ss_cold,45\npower_analog,tt,40"))
    assert plot_power.collect([path, REPORT])[("analog", 10)] == 40
    path.write_text(VALUES.read_text().replace("power_analog,tt,40", "power_analog,ss_cold,45\npower_analog,ff_cold,40"))
    with pytest.raises(ResultError):
        plot_power.collect([path, REPORT])


def test_conflicting_or_garbled_results_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("power_controller,tt,200", "power_controller,tt,210"))
    with pytest.raises(ResultError, match="power_controller"):
        plot_power.collect([path, REPORT])
    for text in ("", "name,value\npower_analog,40\n", VALUES.read_text().replace(",20,uW", ",n/a,uW")):
        path.write_text(text)
        with pytest.raises(ResultError):
            plot_power.collect([path, REPORT])
    report = tmp_path / "report.json"
    for text in ("{", '{"verdict": "OPEN"}', '{"figures": {"flow.power_uw": "high"}}'):
        report.write_text(text)
        with pytest.raises(ResultError):
            plot_power.collect([VALUES, report])
    with pytest.raises(ResultError):
        plot_power.collect([tmp_path / "absent.csv"])


def test_figures_of_one_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("drc_violations = 0\npower_uw = 212.6776\npower_5msps_uw = 115.3297\nnot a figure\n")
    rows, figures = plot_power.read_values(f"flow={log}")
    assert rows == {} and figures["flow.power_5msps_uw"] == 115.3297 and figures["flow.power_uw"] == 212.6776
    (tmp_path / "empty.log").write_text("flow: make failed\n")
    for wrong in (f"flow={tmp_path / 'empty.log'}", f"flow={tmp_path / 'missing.log'}"):
        with pytest.raises(ResultError):
            plot_power.read_values(wrong)
    (tmp_path / "garbled.log").write_text("power_uw = 21x\n")
    with pytest.raises(ResultError):
        plot_power.read_values(f"flow={tmp_path / 'garbled.log'}")
