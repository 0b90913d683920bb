import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import trip_model as model  # noqa: E402

NETLIST = """* okepor, extracted
.subckt okepor vdd vss reset_n por bod_n
X0 vn g1 m1 vss sg13_lv_nmos w=2u l=8.75u
X1 vp g2 m2 vdd sg13_lv_pmos w=1.4u l=7.5u
X2 out vp tail tail sg13_lv_pmos w=10u l=2u
X3 rst out vss vss sg13_lv_nmos w=1u l=1u
.ends okepor
"""

HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4 klu
.temp -40
"""


def test_probe_brings_out_the_inner_nets():
    text = bench.probe_netlist(NETLIST)
    assert ".subckt okepor_probe vdd vss reset_n por bod_n vn vp rst out\n" in text
    assert ".subckt okepor vdd" not in text


def test_probe_without_a_net_fails():
    with pytest.raises(bench.BenchError, match="no net rst"):
        bench.probe_netlist(NETLIST.replace("X3 rst", "X3 rst2"))


def test_probe_without_the_cell_fails():
    with pytest.raises(bench.BenchError, match="no single"):
        bench.probe_netlist(NETLIST.replace("okepor vdd vss reset_n", "okepor_comp vdd vss reset_n"))
    with pytest.raises(bench.BenchError, match="no single"):
        bench.probe_netlist(NETLIST + NETLIST)
    with pytest.raises(bench.BenchError, match="no single"):
        bench.probe_netlist(NETLIST.replace("reset_n por bod_n", "reset_n"))


def test_mismatch_header_keeps_the_corner_and_replaces_the_seed():
    text = bench.mismatch_header(HEADER, 7)
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7 method=gear" in text
    assert "seed=1" not in text


def test_mismatch_header_without_model_sections_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(".option seed=1\n.temp 27\n", 3)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="not run by signoff"):
        bench.environment()


def test_printed_value_must_appear_once():
    assert bench.printed("result_gain = 22.1\n", "result_gain") == pytest.approx(22.1)
    with pytest.raises(bench.BenchError):
        bench.printed("result_gain = 22.1\nresult_gain = 3\n", "result_gain")
    with pytest.raises(bench.BenchError):
        bench.printed("no value here\n", "result_gain")


def lag_waveform():
    times = np.arange(0, 4.01e-6, 0.5e-6)
    return model.Sweep(times, {"v(vn)": 0.1 * times / 1e-6, "v(vp)": 0.05 * times / 1e-6})


def pwl_points(text, net):
    line = next(line for line in text.splitlines() if line.startswith(f"vforce{net} {net} 0 pwl("))
    numbers = [float(value) for value in line[line.index("(") + 1:line.rindex(")")].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_forced_taps_replay_the_lag_run_later():
    times, values = pwl_points(bench.forced_taps(lag_waveform(), 1e-6, 0.25e-6), "vn")
    assert times[0] == 0 and np.all(np.diff(times) == pytest.approx(0.25e-6))
    assert np.interp(3e-6, times, values) == pytest.approx(0.2)
    assert np.interp(0.5e-6, times, values) == pytest.approx(0.0)
    _, vp = pwl_points(bench.forced_taps(lag_waveform(), 1e-6, 0.25e-6), "vp")
    assert np.interp(3e-6, times, vp) == pytest.approx(0.1)


def test_forced_taps_replay_the_lag_run_earlier():
    times, values = pwl_points(bench.forced_taps(lag_waveform(), -1e-6, 0.25e-6), "vn")
    assert values[0] == pytest.approx(0.1)
    assert np.interp(2e-6, times, values) == pytest.approx(0.3)
    assert times[-1] <= 3e-6


def test_points_fitted_and_not():
    assert bench.fitted(27.0, 10e-6)
    assert not bench.fitted(0.0, 10e-6)
    assert not bench.fitted(27.0, 30e-6)
    assert bench.point_label(-40.0, 30e-6) == "-40 30us"
    assert bench.point_label(70.0, 1e-3) == "70 1000us"


def test_stop_leaves_room_after_the_level():
    assert bench.stop_time(10e-6, 0.0, 0.9) == pytest.approx(0.9 / 1.32e5 + 10e-6)
    assert bench.stop_time(1e-3, 0.7, 0.9) == pytest.approx(0.2 / 1.32e3 + 20e-6)
    assert bench.stop_time(10e-6, 0.0, 1.32) == pytest.approx(20e-6)
