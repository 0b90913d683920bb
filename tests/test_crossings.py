import math
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
BOUNDS = {"rise_trip": (0.78, 1.02), "drift": (None, 25), "comparator_startup": (0.8, None)}


def log(name):
    return (CASES / name).read_text()


# limits

def test_limits_of_the_three_rows():
    assert crossings.limits(log("limits.toml")) == BOUNDS


def test_limits_without_a_row_fail():
    with pytest.raises(ValueError, match="no row drift"):
        crossings.limits(log("limits_no_drift.toml"))


def test_limits_with_a_quoted_bound_fail():
    with pytest.raises(ValueError, match="drift"):
        crossings.limits(log("limits_quoted.toml"))


def test_limits_that_do_not_parse_fail():
    with pytest.raises(tomllib.TOMLDecodeError):
        crossings.limits(log("limits_broken.toml"))


def test_locked_limits_hold_the_rows():
    assert crossings.limits(crossings.LIMITS.read_text()) == BOUNDS


# measures

def test_measure_of_a_release():
    assert crossings.measured(log("release.log"), ["rise_v"]) == {"rise_v": 1.005894}


def test_measure_with_a_window():
    text = "vih                 =  5.083000e-01 at=  2.000000e-05\nipeak = -1.5e-06 from= 5e-06 to= 4.5e-05\n"
    assert crossings.measured(text, ["vih", "ipeak"]) == {"vih": 0.5083, "ipeak": -1.5e-6}


def test_failed_measure_fails():
    with pytest.raises(crossings.MeasureError, match="rise_v failed"):
        crossings.measured(log("no_release.log"), ["rise_v"])


def test_measure_printed_twice_fails():
    with pytest.raises(crossings.MeasureError, match="2 times"):
        crossings.measured("swing = 0.95\nswing = 0.97\n", ["swing"])


@pytest.mark.parametrize("text", ["swing = nan\n", "swing = failed\n", "swing 0.95\n", ""])
def test_garbled_measure_fails(text):
    with pytest.raises(crossings.MeasureError):
        crossings.measured(text, ["swing"])


# stops

def test_timestep_stop_names_moment_and_node():
    assert crossings.failure(log("timestep.log")) == "timestep too small at 479.82 us, node xdut.rst"


def test_timestep_stop_at_an_instance():
    text = "doAnalyses: TRAN:  Timestep too small; time = 4.1e-04, timestep = 1e-18: trouble with psp103va-instance n.xdut.xschmitt.xmn1.nsg13_lv_nmos\n"
    assert crossings.failure(text) == ("timestep too small at 410.00 us, "
                                       "psp103va-instance n.xdut.xschmitt.xmn1.nsg13_lv_nmos")


def test_missing_release():
    assert crossings.failure(log("no_release.log")) == "no release (measure rise_v failed)"


def test_other_failed_measure():
    assert crossings.failure("Error: measure  vhigh  (AVG) : out of interval\n") == "measure vhigh failed"


def test_time_out():
    assert crossings.failure("ngspice ran past 300 s in build/char") == "ran past 300 s"


def test_finished_run_names_no_cause():
    assert crossings.failure(log("release.log")) is None


def test_stop_without_a_log_still_fails(tmp_path):
    message = crossings.stopped(tmp_path, RuntimeError(f"ngspice failed in {tmp_path}:\n"))
    assert message == f"ngspice failed in {tmp_path}:"


# drift and judging

def test_drift_known_answer():
    assert crossings.drift({-40: 0.9011, 27: 0.9053, 105: 0.9011}) == pytest.approx(4.2, abs=1e-9)


def test_drift_is_positive_in_either_order():
    rising = crossings.drift({-40: 0.90, 27: 0.91, 105: 0.93})
    falling = crossings.drift({-40: 0.93, 27: 0.91, 105: 0.90})
    assert rising == falling == pytest.approx(30.0, abs=1e-9)


def test_drift_without_a_temperature_fails():
    with pytest.raises(crossings.MeasureError, match="no trip at 105 C"):
        crossings.drift({-40: 0.90, 27: 0.91, 105: None})
    with pytest.raises(crossings.MeasureError, match="no trip at 27 C"):
        crossings.drift({-40: 0.90, 105: 0.91})


def test_verdict_at_both_ends_of_the_window():
    assert crossings.verdict("rise_trip", 0.78, BOUNDS["rise_trip"], "V") is None
    assert crossings.verdict("rise_trip", 1.02, BOUNDS["rise_trip"], "V") is None
    assert crossings.verdict("rise_trip", 0.7799, BOUNDS["rise_trip"], "V") == "misses rise_trip: 0.7799 V under 0.78"
    assert crossings.verdict("rise_trip", 1.0201, BOUNDS["rise_trip"], "V") == "misses rise_trip: 1.02 V over 1.02"


def test_verdict_of_one_sided_rows():
    assert crossings.verdict("drift", 24.9, BOUNDS["drift"], "mV") is None
    assert crossings.verdict("drift", 49.8, BOUNDS["drift"], "mV") == "misses drift: 49.8 mV over 25"
    assert crossings.verdict("comparator_startup", 0.81, BOUNDS["comparator_startup"], "") is None
    assert crossings.verdict("comparator_startup", 0.405, BOUNDS["comparator_startup"], "") is not None
    assert crossings.verdict("comparator_startup", -0.9, BOUNDS["comparator_startup"], "") is not None


def test_verdict_of_nan_misses():
    assert crossings.verdict("drift", math.nan, BOUNDS["drift"], "mV") is not None


def test_extremes_in_either_order():
    cold, hot = (0.9011, "ss bcs -40 C"), (1.0780, "ss bcs 105 C")
    assert crossings.extremes([cold, hot]) == (cold, hot)
    assert crossings.extremes([hot, cold]) == (cold, hot)


def test_extremes_of_nothing_or_nan_fail():
    with pytest.raises(ValueError):
        crossings.extremes([])
    with pytest.raises(ValueError):
        crossings.extremes([(0.9, "a"), (math.nan, "b")])


# lines

def test_failed_trip_run_prints_no_figure_and_no_drift():
    results = {-40: ({"rise_v": 1.031}, None), 27: (None, "timestep too small at 479.82 us, node xdut.rst"),
               105: ({"rise_v": 1.077}, None)}
    cold, middle, hot, spread = crossings.trip_lines("ss", "bcs", results, BOUNDS)
    assert cold.verdict == "misses rise_trip: 1.031 V over 1.02"
    assert middle.figures == "-" and middle.values == {}
    assert middle.verdict == "failed: timestep too small at 479.82 us, node xdut.rst"
    assert hot.values == {"trip": 1.077}
    assert spread.verdict == "failed: no trip at 27 C" and spread.values == {}


def test_trip_lines_judge_the_drift():
    results = {-40: ({"rise_v": 0.7860}, None), 27: ({"rise_v": 0.7746}, None), 105: ({"rise_v": 0.7483}, None)}
    lines = crossings.trip_lines("ff", "wcs", results, BOUNDS)
    assert [line.verdict for line in lines[:3]] == ["ok", "misses rise_trip: 0.7746 V under 0.78",
                                                     "misses rise_trip: 0.7483 V under 0.78"]
    assert lines[3].values["drift"] == pytest.approx(37.7, abs=1e-9)
    assert lines[3].verdict == "misses drift: 37.7 mV over 25"


def test_divider_without_a_crossing_stops():
    row = {"trip": 0.9053, "count": 1, "slope": 2.42, "margin": 0.077}
    lines = crossings.divider_lines("tt", "wcs", {-40: row, 27: row, 105: None}, None, BOUNDS)
    assert lines[0].verdict == "ok"
    assert lines[2].verdict == "stops: the taps never cross" and lines[2].values == {}
    assert lines[3].verdict == "failed: no trip at 105 C"


def test_divider_out_of_saturation_is_a_note():
    row = {"trip": 0.8326, "count": 1, "slope": 1.55, "margin": -0.019}
    line = crossings.divider_lines("ff", "bcs", {-40: row, 27: row, 105: row}, None, BOUNDS)[2]
    assert line.verdict == "ok" and line.said == "ok (M1 out of saturation)"


def test_comparator_swing_judged():
    assert crossings.comparator_line("ff", "wcs", 105, {"swing": 0.867}, None, BOUNDS).verdict == "ok"
    weak = crossings.comparator_line("ff", "wcs", 105, {"swing": 0.4335}, None, BOUNDS)
    assert weak.verdict == "misses comparator_startup: 0.4335 under 0.8"


# decks

def test_bench_deck_keeps_the_title_first():
    corner = crossings.kit.Corner("ss bcs", "ss", "bcs", "bcs", -40.0)
    lines = crossings.bench_deck("trip", corner, "method=gear").splitlines()
    assert lines[0] == "* okepor rising trip and brown-out thresholds on a 1.32 V/ms supply ramp up and back down"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert any(line.endswith("cornerRES.lib res_bcs") for line in lines)
    assert ".temp -40.0" in lines and ".option method=gear" in lines
    assert f".include {crossings.kit.ROOT}/circuits/okepor.spice" in lines
    assert not any("../" in line for line in lines)
