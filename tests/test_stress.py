import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

CELL = """.subckt pair vin vout ctl vdd vss
* CASCODE
XMtop boost vdd mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p
+ ps=2.68u pd=2.68u ; long line
XMlow mid ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwell vout ctl boost boost sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC boost vin cap_cmim w=5u l=5u
.ends
"""


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")
    return path


def waves(boost_peak=2.0, mid_low=0.3, peak_time=5e-9):
    time = np.linspace(0, 10e-9, 1001)
    boost = 1.2 + (boost_peak - 1.2) * np.exp(-((time - peak_time) / 0.2e-9) ** 2)
    mid = np.full_like(time, 1.0)
    mid[(time > peak_time - 0.1e-9) & (time < peak_time + 0.1e-9)] = mid_low
    return {"time": time, "v(in)": np.full_like(time, 0.6), "v(out)": np.full_like(time, 0.6),
            "v(ctl)": np.full_like(time, 1.2), "v(vdda)": np.full_like(time, 1.2),
            "v(x1.boost)": boost, "v(x1.mid)": mid}


def run(tmp_path, columns, capsys, netlist=CELL):
    cell = tmp_path / "cell.spice"
    cell.write_text(netlist)
    wave = write_table(tmp_path / "stress.txt", columns)
    stress.main(["--netlist", str(cell), "--cell", "pair", "--wave", str(wave),
                 "--instance", "x1=in,out,ctl,vdda,0"])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_reads_devices_with_continuation_and_comments():
    ports, devices = stress.read_devices(CELL, "pair")
    assert ports == ["vin", "vout", "ctl", "vdd", "vss"]
    assert [device for device, _, _ in devices] == ["xmtop", "xmlow", "xmwell", "xc"]
    assert devices[0][2] == ["boost", "vdd", "mid", "vss"]


def test_drain_to_source_peak_is_found(tmp_path, capsys):
    figures = run(tmp_path, waves(boost_peak=2.0, mid_low=0.3), capsys)
    assert figures["stress_max_v"] == pytest.approx(1.7, abs=0.01)


def test_larger_of_two_peaks_wins_in_either_order(tmp_path, capsys):
    first = waves(boost_peak=2.0, mid_low=0.5)
    second = waves(boost_peak=1.4, mid_low=-0.6, peak_time=8e-9)
    columns = dict(first)
    columns["v(x1.boost)"] = np.maximum(first["v(x1.boost)"], second["v(x1.boost)"])
    columns["v(x1.mid)"] = np.minimum(first["v(x1.mid)"], second["v(x1.mid)"])
    figures = run(tmp_path, columns, capsys)
    assert figures["stress_max_v"] == pytest.approx(2.0, abs=0.01)
    columns["v(x1.mid)"] = np.minimum(waves(mid_low=-0.6)["v(x1.mid)"], waves(mid_low=0.5, peak_time=8e-9)["v(x1.mid)"])
    figures = run(tmp_path, columns, capsys)
    assert figures["stress_max_v"] == pytest.approx(2.6, abs=0.01)


def test_bulk_pairs_are_kept_apart(tmp_path, capsys):
    # boost to vss is XMtop's drain junction, 2.0 V at the peak, and is not judged
    figures = run(tmp_path, waves(boost_peak=2.0, mid_low=1.0), capsys)
    assert figures["stress_max_v"] == pytest.approx(1.4, abs=0.01)
    assert figures["bulk_max_v"] == pytest.approx(2.0, abs=0.01)


def test_forward_bias_has_its_sign(tmp_path, capsys):
    # XMwell's drain (vout) above its well (boost) is a forward junction, the reverse is not
    columns = waves(boost_peak=1.2)
    columns["v(out)"] = np.full_like(columns["time"], 1.5)
    assert run(tmp_path, columns, capsys)["forward_max_v"] == pytest.approx(0.3, abs=0.01)
    columns["v(out)"] = np.full_like(columns["time"], 0.9)
    assert run(tmp_path, columns, capsys)["forward_max_v"] < 0


def test_missing_node_fails(tmp_path, capsys):
    columns = waves()
    del columns["v(x1.mid)"]
    with pytest.raises(MeasureError):
        run(tmp_path, columns, capsys)


def test_garbled_netlist_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, waves(), capsys, CELL.replace("XC boost vin cap_cmim", "C1 boost vin"))
    with pytest.raises(MeasureError):
        run(tmp_path, waves(), capsys, CELL.replace("sg13_lv_pmos", "nokit_pmos"))
    with pytest.raises(MeasureError):
        run(tmp_path, waves(), capsys, CELL.replace(".subckt pair", ".subckt other"))


def test_missing_wave_file_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(CELL)
    with pytest.raises(MeasureError):
        stress.main(["--netlist", str(cell), "--cell", "pair", "--wave", str(tmp_path / "absent.txt"),
                     "--instance", "x1=in,out,ctl,vdda,0"])


WELL_CELL = """.subckt pair vin vout ctl vdd vss
XMtop boost vdd mid well sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlow mid ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWell well vdd cparasitic c=60f
.ends
"""


def well_waves(boost_peak, boost_time, well_dip, dip_time):
    columns = waves(boost_peak=boost_peak, mid_low=1.0, peak_time=boost_time)
    time = columns["time"]
    columns["v(x1.well)"] = 0.6 + (well_dip - 0.6) * np.exp(-((time - dip_time) / 0.2e-9) ** 2)
    return columns


def test_well_junctions_are_bulk_pairs(tmp_path, capsys):
    # the well dips to -0.6 V while vdd stays at 1.2 V across the well's junction to the deep n-well
    figures = run(tmp_path, well_waves(1.2, 5e-9, -0.6, 8e-9), capsys, WELL_CELL)
    assert figures["bulk_max_v"] == pytest.approx(1.8, abs=0.01)
    assert figures["stress_max_v"] == pytest.approx(1.2, abs=0.01)  # XMlow from ctl to vss


def test_larger_bulk_pair_wins_in_either_order(tmp_path, capsys):
    # boost 1.7 V over the well at 5 ns against vdd 1.8 V over it at 8 ns, then 1.6 V against 2.4 V
    figures = run(tmp_path, well_waves(2.3, 5e-9, -0.6, 8e-9), capsys, WELL_CELL)
    assert figures["bulk_max_v"] == pytest.approx(1.8, abs=0.01)
    figures = run(tmp_path, well_waves(2.2, 8e-9, -1.2, 5e-9), capsys, WELL_CELL)
    assert figures["bulk_max_v"] == pytest.approx(2.4, abs=0.01)
    figures = run(tmp_path, well_waves(3.2, 8e-9, 0.3, 5e-9), capsys, WELL_CELL)
    assert figures["bulk_max_v"] == pytest.approx(2.6, abs=0.01)


def test_well_pair_names_its_device_and_time():
    ports, devices = stress.read_devices(WELL_CELL, "pair")
    columns = well_waves(1.2, 5e-9, -0.6, 8e-9)
    found = stress.worst_stress(columns, "x1", ports, ["in", "out", "ctl", "vdda", "0"], devices[2:], 0.0,
                                stress.BULK_PAIRS)
    assert found[0] == pytest.approx(1.8, abs=0.01)
    assert found[1:4] == ("xwell", "well", "vdd")
    assert found[4] == pytest.approx(8e-9, abs=0.02e-9)


def test_well_forward_bias_has_its_sign():
    ports, devices = stress.read_devices(WELL_CELL, "pair")
    columns = well_waves(1.2, 5e-9, 1.5, 8e-9)
    found = stress.worst_stress(columns, "x1", ports, ["in", "out", "ctl", "vdda", "0"], devices[2:], 0.0,
                                stress.FORWARD, signed=True)
    assert found[0] == pytest.approx(0.3, abs=0.01)
    assert found[2:4] == ("well", "vdd")
    columns = well_waves(1.2, 5e-9, -0.6, 8e-9)
    found = stress.worst_stress(columns, "x1", ports, ["in", "out", "ctl", "vdda", "0"], devices[2:], 0.0,
                                stress.FORWARD, signed=True)
    assert found[0] == pytest.approx(-0.6, abs=0.01)


def test_garbled_well_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        run(tmp_path, well_waves(1.2, 5e-9, -0.6, 8e-9), capsys, WELL_CELL.replace("well vdd cparasitic", "well cparasitic"))
    columns = well_waves(1.2, 5e-9, -0.6, 8e-9)
    del columns["v(x1.well)"]
    with pytest.raises(MeasureError):
        run(tmp_path, columns, capsys, WELL_CELL)


# JUNCTIONS ON OUTER NETS

def junction_run(tmp_path, columns, capsys, junctions):
    cell = tmp_path / "cell.spice"
    cell.write_text(CELL)
    wave = write_table(tmp_path / "stress.txt", columns)
    arguments = ["--netlist", str(cell), "--cell", "pair", "--wave", str(wave), "--instance", "x1=in,out,ctl,vdda,0"]
    for junction in junctions:
        arguments += ["--junction", junction]
    stress.main(arguments)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def well_columns(first_dip, second_dip):
    columns = waves(boost_peak=1.2, mid_low=1.0)
    time = columns["time"]
    columns["v(well_a)"] = 0.6 + (first_dip - 0.6) * np.exp(-((time - 3e-9) / 0.2e-9) ** 2)
    columns["v(well_b)"] = 0.6 + (second_dip - 0.6) * np.exp(-((time - 7e-9) / 0.2e-9) ** 2)
    return columns


def test_outer_junction_is_a_bulk_pair(tmp_path, capsys):
    # well_a dips to -0.6 V under vdda at 1.2 V
    figures = junction_run(tmp_path, well_columns(-0.6, 0.6), capsys, ["xwell=well_a,vdda"])
    assert figures["bulk_max_v"] == pytest.approx(1.8, abs=0.01)
    assert figures["stress_max_v"] == pytest.approx(1.2, abs=0.01)


def test_larger_outer_junction_wins_in_either_order(tmp_path, capsys):
    junctions = ["xwell_a=well_a,vdda", "xwell_b=well_b,vdda"]
    assert junction_run(tmp_path, well_columns(-0.6, -0.9), capsys, junctions)["bulk_max_v"] == pytest.approx(2.1, abs=0.01)
    assert junction_run(tmp_path, well_columns(-0.9, -0.6), capsys, junctions)["bulk_max_v"] == pytest.approx(2.1, abs=0.01)


def test_outer_junction_forward_bias_has_its_sign(tmp_path, capsys):
    # well_b rises 0.3 V above vdda; turned round, the junction is forward when well_b sits at 0.6 V
    figures = junction_run(tmp_path, well_columns(0.6, 1.5), capsys, ["xwell=well_b,vdda"])
    assert figures["forward_max_v"] == pytest.approx(0.3, abs=0.01)
    figures = junction_run(tmp_path, well_columns(0.6, 1.5), capsys, ["xwell=vdda,well_b"])
    assert figures["forward_max_v"] == pytest.approx(0.6, abs=0.01)


def test_garbled_or_missing_junction_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        junction_run(tmp_path, well_columns(-0.6, 0.6), capsys, ["xwell=well_a"])
    with pytest.raises(MeasureError):
        junction_run(tmp_path, well_columns(-0.6, 0.6), capsys, ["xwell well_a vdda"])
    with pytest.raises(MeasureError):
        junction_run(tmp_path, well_columns(-0.6, 0.6), capsys, ["xwell=well_c,vdda"])
