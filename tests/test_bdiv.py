import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import bdiv  # noqa: E402
import kit  # noqa: E402

SMALL = (Path(__file__).resolve().parent / "cases" / "bdiv" / "okepor_bdiv_small.spice").read_text()


def lengths(text, prefix):
    return [float(value) for line in text.splitlines() if line.startswith(prefix)
            for value in re.findall(r"\bl=([\d.]+)u", line)]


# ratios and scaling

def test_gate_ratio_with_and_without_rb():
    assert bdiv.gate_ratio(SMALL) == pytest.approx(160 / 360)
    assert bdiv.gate_ratio(SMALL, hysteresis_off=False) == pytest.approx(0.5)


def test_gate_scale_multiplies_the_ratio():
    text = bdiv.bdiv_text(SMALL, bdiv.Scale(gate=0.9))
    assert bdiv.gate_ratio(text) == pytest.approx(0.9 * 160 / 360)
    assert lengths(text, "xr8_") == [80, 80]


def test_load_and_rb_scales_touch_their_own_strings():
    text = bdiv.bdiv_text(SMALL, bdiv.Scale(load=1.25, hysteresis=0.5))
    assert lengths(text, "xr7_") == [125, 125]
    assert lengths(text, "xrb_") == [20]
    assert lengths(text, "xrd_") == [80, 80]


def test_width_scale_touches_m3_only():
    text = bdiv.bdiv_text(SMALL, bdiv.Scale(width=1.5))
    assert re.findall(r"^xm3\w+ .* w=([\d.]+)u", text, re.M) == ["1.5", "1.5"]
    assert "xmb rb hyst vdd vdd sg13_lv_pmos w=2u" in text


def test_variants_are_renamed():
    variants = bdiv.bdiv_variants([bdiv.Scale(), bdiv.Scale(gate=1.1)], SMALL)
    assert [variant.name for variant in variants] == ["b0", "b1"]
    assert ".subckt okepor_bdiv_b1 vdd vss hyst vb" in variants[1].text


# crossing

def traces():
    supply = np.linspace(0, 1.32, 1321)
    variant = {"vb": 0.49 - 1.5 * (supply - 0.98), "vblow": np.full_like(supply, 0.47), "current": supply * 1e-6,
               "g3": 0.45 * supply, "m3": 0.01 * supply, "vdsat": np.full_like(supply, 0.1)}
    return {"supply": supply, "vp": 0.5 * supply, "vn": 0.9 - 0.5 * supply, "b0": variant}


def test_evaluate_reads_both_crossings_and_the_margin():
    row = bdiv.evaluate(traces(), "b0")
    assert row["trip"] == pytest.approx(0.98, abs=1e-6)
    assert row["fall"] == pytest.approx(0.94, abs=1e-6)
    assert row["hysteresis"] == pytest.approx(0.04, abs=1e-6)
    assert row["reset_trip"] == pytest.approx(0.9, abs=1e-6)
    assert row["reset_margin"] == pytest.approx(0.04, abs=1e-6)
    assert row["slope"] == pytest.approx(2.0, abs=1e-6)
    assert row["current"] == pytest.approx(1.2e-6)
    assert row["k_3"] == pytest.approx(0.45)


def test_evaluate_without_a_crossing_is_none():
    data = traces()
    data["b0"]["vblow"] = np.full_like(data["supply"], 2.0)
    assert bdiv.evaluate(data, "b0") is None


def test_tilt_is_hot_less_cold():
    rows = {27: {"trip": 0.98}, -40: {"trip": 0.97}, 105: {"trip": 0.975}}
    assert bdiv.tilt(rows) == pytest.approx(0.005)


# ramp figures

def test_measured_fails_on_a_measure_left_at_minus_one():
    with pytest.raises(kit.SimulationError, match="brise"):
        bdiv.measured("rise = 0.9\nbrise = -1\n", ("rise", "brise"))


def test_measured_fails_on_a_missing_measure():
    with pytest.raises(kit.SimulationError, match="bfall"):
        bdiv.measured("rise = 0.9\n", ("rise", "bfall"))


def test_statistics_use_the_sample_sigma():
    mean, sigma = bdiv.statistics([1.0, 2.0, 3.0])
    assert (mean, sigma) == (2.0, 1.0)
