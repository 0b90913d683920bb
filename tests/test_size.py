import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import size  # noqa: E402

T0 = 300.0

# round numbers worked by hand from the paper's equations (alpha_mu = -2, resistors without TC)
NMOS = size.Device(width=0.2e-6, length=10e-6, threshold=0.40, threshold_tc=-1.0e-3,
                   mobility_exponent=-2.0, transconductance=300e-6)
PMOS = size.Device(width=0.5e-6, length=10e-6, threshold=-0.45, threshold_tc=1.0e-3,
                   mobility_exponent=-2.0, transconductance=100e-6)

CASES = Path(__file__).resolve().parent / "cases"
TARGETS = (CASES / "size_targets.toml").read_text()

DEVICES = (CASES / "size_devices.toml").read_text()


def write_inputs(folder, targets=TARGETS, devices=DEVICES):
    (folder / "size.toml").write_text(targets)
    (folder / "devices.toml").write_text(devices)
    return folder / "size.toml", folder / "devices.toml"


# equations

def test_ztc_overdrive_matches_eq_11_and_13():
    assert size.ztc_overdrive(NMOS, T0) == pytest.approx(0.300, abs=1e-12)
    assert size.ztc_overdrive(PMOS, T0) == pytest.approx(0.300, abs=1e-12)
    assert size.ztc_gate_drive(NMOS, T0) == pytest.approx(0.700, abs=1e-12)
    assert size.ztc_gate_drive(PMOS, T0) == pytest.approx(0.750, abs=1e-12)


def test_ztc_overdrive_with_measured_exponent_and_load_tc():
    shallow = size.Device(0.2e-6, 10e-6, 0.40, -1.0e-3, -1.5, 300e-6)
    assert size.ztc_overdrive(shallow, T0) == pytest.approx(0.400, rel=1e-9)
    # a swapped sign of the load TC would give 0.2791 V
    assert size.ztc_overdrive(NMOS, T0, load_tc=500e-6) == pytest.approx(0.3243243, rel=1e-6)


def test_drain_current_is_flat_at_ztc_bias():
    current = 0.5 * 300e-6 * 0.02 * 0.300 ** 2
    assert current == pytest.approx(2.7e-7)
    for temperature in (233.0, 300.0, 360.0, 378.0):
        assert size.drain_current(0.700, temperature, NMOS, T0) == pytest.approx(current, rel=1e-9)
        assert size.drain_current(0.750, temperature, PMOS, T0) == pytest.approx(2.25e-7, rel=1e-9)
    assert size.drain_current(0.700 + 0.05, 360.0, NMOS, T0) < size.drain_current(0.700 + 0.05, 300.0, NMOS, T0)
    assert size.drain_current(0.30, T0, NMOS, T0) == 0.0


def test_threshold_moves_toward_zero_when_hot():
    assert size.threshold_at(360.0, NMOS, T0) == pytest.approx(0.34)
    assert size.threshold_at(360.0, PMOS, T0) == pytest.approx(-0.39)


def test_supplies_at_ztc_eq_11_and_13():
    assert size.supply_at_ztc_n(1e6, 3e6, NMOS, T0) == pytest.approx(0.7 * 4 / 3, rel=1e-12)
    assert size.supply_at_ztc_p(3e6, 1e6, PMOS, T0) == pytest.approx(1.000, rel=1e-12)


def test_taps_at_ztc_eq_12_and_14():
    assert size.ztc_current(NMOS, T0) == pytest.approx(2.7e-7, rel=1e-12)
    assert size.tap_n_at_ztc(1e6, 3e6, 2e6, NMOS, T0) == pytest.approx(0.7 * 4 / 3 - 0.54, rel=1e-12)
    assert size.tap_p_at_ztc(1.6e6, PMOS, T0) == pytest.approx(0.360, rel=1e-12)


def test_gate_ratio_eq_15_equalises_the_supplies():
    ratio = size.gate_ratio_n_for_equal_supply(1 / 3, NMOS, PMOS, T0)
    assert ratio == pytest.approx(3 / 7, rel=1e-12)
    assert size.supply_at_ztc_n(ratio, 1.0, NMOS, T0) == pytest.approx(size.supply_at_ztc_p(3.0, 1.0, PMOS, T0))


def test_m1_aspect_eq_16_equalises_the_taps():
    aspect = size.m1_aspect_for_equal_taps(3 / 7, 2e6, 1.6e6, NMOS, PMOS, T0)
    assert aspect == pytest.approx(1 / 27 - 0.04 / 3, rel=1e-12)
    sized = size.Device(aspect * 10e-6, 10e-6, 0.40, -1.0e-3, -2.0, 300e-6)
    assert size.tap_n_at_ztc(3.0, 7.0, 2e6, sized, T0) == pytest.approx(size.tap_p_at_ztc(1.6e6, PMOS, T0))


def test_first_cut_from_files(tmp_path):
    inputs = size.read_inputs(*write_inputs(tmp_path))
    assert inputs.t0 == pytest.approx(T0)
    assert inputs.pmos.threshold == pytest.approx(-0.45)
    cut = size.first_cut(inputs)
    assert cut.k_n == pytest.approx(0.70, rel=1e-12)
    assert cut.k_p == pytest.approx(0.75, rel=1e-12)
    assert (cut.r1, cut.r2, cut.rh) == pytest.approx((1.2e6, 2.8e6, 0.16e6), rel=1e-12)
    assert (cut.r4, cut.r5) == pytest.approx((3.0e6, 1.0e6), rel=1e-12)
    assert cut.r3 == pytest.approx(0.64 / 2.7e-7, rel=1e-12)
    assert cut.r6 == pytest.approx(1.6e6, rel=1e-12)
    assert size.gate_ratio_n_for_equal_supply(cut.r5 / cut.r4, inputs.nmos, inputs.pmos, T0) == pytest.approx(cut.r1 / cut.r2)
    assert size.m1_aspect_for_equal_taps(cut.r1 / cut.r2, cut.r3, cut.r6, inputs.nmos, inputs.pmos, T0) == pytest.approx(0.02)
    assert "V_N(ZTC)                  0.3600 V" in size.report(inputs, cut)


def test_committed_inputs_give_a_first_cut():
    inputs = size.read_inputs()
    cut = size.first_cut(inputs)
    assert 0 < cut.k_n < cut.k_p < 1


# inputs that must fail

def test_missing_key_fails(tmp_path):
    devices = DEVICES.replace('threshold = "0.40 V"\n', "")
    with pytest.raises(size.InputError, match=r"nmos\.threshold is missing"):
        size.read_inputs(*write_inputs(tmp_path, devices=devices))


def test_missing_file_fails(tmp_path):
    with pytest.raises(size.InputError, match="missing"):
        size.read_inputs(tmp_path / "size.toml", tmp_path / "devices.toml")


@pytest.mark.parametrize("old, new, message", [
    ('threshold = "0.40 V"', 'threshold = "0.4O V"', "not a number"),
    ('threshold = "0.40 V"', 'threshold = 0.40', "with a unit"),
    ('threshold = "0.40 V"', 'threshold = "0.40 mA"', "voltage"),
    ('threshold = "0.40 V"', 'threshold = "-0.40 V"', "must be positive"),
    ('threshold_tc = "-1.0 mV/K"', 'threshold_tc = "+1.0 mV/K"', "must be negative"),
    ('threshold = "-450 mV"', 'threshold = "450 mV"', "must be negative"),
    ('threshold_tc = "+1.0 mV/K"', 'threshold_tc = "-1.0 mV/K"', "must be positive"),
    ("mobility_exponent = -2.0", "mobility_exponent = 2.0", "must be negative"),
    ("mobility_exponent = -2.0", 'mobility_exponent = "-2"', "plain number"),
    ('transconductance = "300 uA/V2"', 'transconductance = "300 uA"', "transconductance"),
    ('unit_resistance = "50 kohm"', 'unit_resistance = "50 kV"', "resistance"),
    ('tc1 = "0 ppm/K"', 'tc1 = "0 ppm"', "temperature coefficient"),
    ('width = "0.2 um"', 'width = "0.3 um"', "rerun design/devices.py"),
    ('reference_temperature = "26.85 C"', 'reference_temperature = "27 F"', "temperature"),
    ("[rppd]", "[rppd", "not valid TOML"),
])
def test_garbled_device_input_fails(tmp_path, old, new, message):
    assert old in DEVICES
    with pytest.raises(size.InputError, match=message):
        size.read_inputs(*write_inputs(tmp_path, devices=DEVICES.replace(old, new, 1)))


@pytest.mark.parametrize("old, new, message", [
    ('trip = "1.0 V"', 'trip = "1.0"', "voltage"),
    ('tap = "0.36 V"', 'tap = "1.2 V"', "below target.trip"),
    ('gate_total = "4 Mohm"', 'gate_total = "-4 Mohm"', "must be positive"),
    ('hysteresis_share = "4 %"', 'hysteresis_share = "0.04"', "fraction"),
    ('reference_temperature = "300 K"', 'reference_temperature = "310 K"', "measured at 26.85 C"),
    ('m1_length = "10 um"', 'm1_length = "10 mm"', "length"),
])
def test_garbled_target_input_fails(tmp_path, old, new, message):
    assert old in TARGETS
    with pytest.raises(size.InputError, match=message):
        size.read_inputs(*write_inputs(tmp_path, targets=TARGETS.replace(old, new, 1)))


def test_command_reports_bad_input(tmp_path, capsys):
    targets, devices = write_inputs(tmp_path, devices=DEVICES.replace('"300 uA/V2"', '"fast"'))
    assert size.main(["--targets", str(targets), "--devices", str(devices)]) == 1
    assert "nmos.transconductance" in capsys.readouterr().err
