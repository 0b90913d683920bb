import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import trip_model as model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def linear_taps(trip=0.9, slope=2.5):
    supply = np.arange(0, 1.32 + 1e-9, 2e-3)
    vn = 0.3 - 0.5 * (supply - trip)
    vp = vn + slope * (supply - trip)
    return supply, vn, vp


# taps and comparator

def test_static_trip_of_linear_taps():
    supply, vn, vp = linear_taps()
    assert model.static_trip(supply, vn, vp, 0.0) == pytest.approx(0.9, abs=1e-9)


def test_offset_moves_the_trip_by_offset_over_slope():
    supply, vn, vp = linear_taps(slope=2.5)
    assert model.static_trip(supply, vn, vp, 5e-3) == pytest.approx(0.9 + 5e-3 / 2.5, abs=1e-9)
    assert model.static_trip(supply, vn, vp, -5e-3) == pytest.approx(0.9 - 5e-3 / 2.5, abs=1e-9)


def test_slope_of_linear_and_curved_taps():
    supply, vn, vp = linear_taps(slope=2.5)
    assert model.tap_slope(supply, vn, vp, 0.9) == pytest.approx(2.5, rel=1e-6)
    curved = vp + 0.8 * (supply - 0.9) ** 2
    assert model.tap_slope(supply, vn, curved, 0.9) == pytest.approx(2.5, rel=1e-6)
    assert model.tap_slope(supply, vn, vp, 0.9) != pytest.approx(5.0, rel=0.1)


def test_taps_that_never_cross_fail():
    supply, vn, _ = linear_taps()
    with pytest.raises(model.ModelError, match="never crosses"):
        model.static_trip(supply, vn, vn - 0.01, 0.0)


def test_slope_with_too_few_points_fails():
    supply, vn, vp = linear_taps()
    with pytest.raises(model.ModelError, match="too few points"):
        model.tap_slope(supply[::50], vn[::50], vp[::50], 0.9)


def test_comparator_offset_is_the_falling_edge_of_rst():
    difference = np.arange(-0.015, 0.015 + 1e-9, 1e-4)
    vdd = np.full_like(difference, 0.9)
    rst = np.where(difference < 1.3e-3, 0.9, 0.0)
    assert model.comparator_offset(difference, rst, vdd) == pytest.approx(1.3e-3, abs=1e-4)
    rst = np.where(difference < -2e-3, 0.9, 0.0)
    assert model.comparator_offset(difference, rst, vdd) == pytest.approx(-2e-3, abs=1e-4)


def test_rising_rst_is_no_offset():
    difference = np.arange(-0.015, 0.015 + 1e-9, 1e-4)
    vdd = np.full_like(difference, 0.9)
    with pytest.raises(model.ModelError):
        model.comparator_offset(difference, np.where(difference < 0, 0.0, 0.9), vdd)


# fits

def test_quadratic_in_temperature_is_exact_through_three_points():
    coefficients = model.quadratic([-40, 27, 105], [0.891, 0.895, 0.890])
    for temperature, value in ((-40, 0.891), (27, 0.895), (105, 0.890)):
        assert model.evaluate(coefficients, temperature) == pytest.approx(value, abs=1e-12)


def test_quadratic_needs_three_distinct_temperatures():
    with pytest.raises(model.ModelError):
        model.quadratic([-40, 105], [0.89, 0.9])
    with pytest.raises(model.ModelError):
        model.quadratic([27, 27, 105], [0.89, 0.9, 0.91])
    with pytest.raises(model.ModelError):
        model.quadratic([-40, 27, 105], [0.89, float("nan"), 0.91])


def test_surface_returns_the_fitted_points():
    points = {}
    for temperature in (-40.0, 27.0, 105.0):
        for ramp in (1e-3, 100e-6, 10e-6):
            points[temperature, ramp] = 1e-6 * (2 + 0.01 * temperature + math.log10(ramp / 1e-3))
    coefficients = model.surface_fit(points)
    for (temperature, ramp), value in points.items():
        assert model.surface(coefficients, temperature, ramp) == pytest.approx(value, rel=1e-9)
    assert model.surface(coefficients, 0.0, 1e-2) == pytest.approx(3e-6, rel=1e-9)


def test_surface_needs_three_ramps():
    points = {(t, r): 1e-6 for t in (-40.0, 27.0, 105.0) for r in (1e-3, 100e-6)}
    with pytest.raises(model.ModelError, match="three or more distinct ramp"):
        model.surface_fit(points)


def test_supply_fit_of_a_known_quadratic():
    supplies = [0.9, 1.02, 1.14, 1.26]
    delays = [1e-6 + 2e-6 * (v - 1.2) ** 2 - 0.5e-6 * (v - 1.2) for v in supplies]
    coefficients = model.supply_fit(supplies, delays)
    assert np.polyval(coefficients, 1.2) == pytest.approx(1e-6, rel=1e-9)
    assert np.polyval(coefficients, 1.0) == pytest.approx(1e-6 + 2e-6 * 0.04 + 0.5e-6 * 0.2, rel=1e-9)
    doubled = model.supply_fit(supplies, [2 * delay for delay in delays])
    assert np.polyval(doubled, 1.2) == pytest.approx(2e-6, rel=1e-9)


def test_supply_fit_needs_three_distinct_finite_supplies():
    with pytest.raises(model.ModelError, match="three or more distinct supplies"):
        model.supply_fit([0.9, 0.9, 1.0, 1.0], [1e-6, 1e-6, 0.9e-6, 0.9e-6])
    with pytest.raises(model.ModelError, match="three or more distinct supplies"):
        model.supply_fit([0.9, 1.0, 1.1], [1e-6, 0.9e-6])
    with pytest.raises(model.ModelError, match="not finite"):
        model.supply_fit([0.9, 1.0, 1.1], [1e-6, float("nan"), 0.8e-6])


def volume_points(delay):
    supplies = (0.9, 1.02, 1.14, 1.26)
    return {(temperature, ramp): (supplies, [delay(temperature, ramp, supply) for supply in supplies])
            for temperature in (-40.0, 27.0, 105.0) for ramp in (1e-3, 100e-6, 10e-6)}


def known_delay(temperature, ramp, supply):
    return 1e-6 * (2 + 0.002 * temperature + 0.5 * math.log10(ramp / 1e-3) - 1.5 * (supply - 0.9))


def test_volume_returns_the_fitted_points_and_interpolates():
    coefficients = model.volume_fit(volume_points(known_delay))
    for temperature, ramp, supply in ((27.0, 10e-6, 1.14), (-40.0, 1e-3, 0.9), (0.0, 30e-6, 1.05)):
        assert model.volume(coefficients, temperature, ramp, supply) == pytest.approx(
            known_delay(temperature, ramp, supply), rel=1e-9)


def test_volume_falls_with_the_supply_and_not_the_other_way():
    coefficients = model.volume_fit(volume_points(known_delay))
    faster = model.volume(coefficients, 27.0, 10e-6, 1.2)
    slower = model.volume(coefficients, 27.0, 10e-6, 1.0)
    assert slower - faster == pytest.approx(0.3e-6, rel=1e-9)


# the trip

def flat_model(lag=2e-6, delay=3e-6, per_volt=0.0, static=0.9, sigma_input=5e-3):
    def constant(value):
        return [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, value]]

    # delay = delay + per_volt * (V_cross - 1)
    delay_rows = [constant(0.0), constant(per_volt), constant(delay - per_volt)]
    return model.TripModel(crossing=[0.0, 0.0, static], lag=constant(lag), delay=delay_rows, slope=[0.0, 0.0, 2.5],
                           sigma_input=[0.0, 0.0, sigma_input], noise=1e-4)


def test_trip_adds_ramp_rate_times_lag_and_delay():
    trip = flat_model(lag=2e-6, delay=3e-6)
    assert trip.trip(27.0, 1e-3) == pytest.approx(0.9 + 1.32e3 * 5e-6, abs=1e-12)
    assert trip.trip(27.0, 100e-6) == pytest.approx(0.9 + 1.32e4 * 5e-6, abs=1e-12)
    assert trip.trip(27.0, 1e-3) != pytest.approx(0.9 + 1.32e3 * 10e-6, abs=1e-3)
    assert trip.release(27.0, 1e-3) == pytest.approx(0.9 / 1.32e3 + 5e-6, rel=1e-12)


def test_delay_is_taken_at_the_supply_where_the_taps_cross():
    # taps cross at 0.9 + 13.2 mV/us * 2 us = 0.9264 V on the 100 us ramp, where the delay is 3 us - 1 us/V * 0.0736
    trip = flat_model(lag=2e-6, delay=3e-6, per_volt=-1e-6)
    time, supply = trip.cross(27.0, 100e-6)
    assert supply == pytest.approx(0.9264, abs=1e-12)
    delay = 3e-6 + 1e-6 * 0.0736
    assert trip.release(27.0, 100e-6) == pytest.approx(time + delay, rel=1e-12)
    assert trip.trip(27.0, 100e-6) == pytest.approx(0.9264 + 1.32e4 * delay, abs=1e-12)
    assert trip.trip(27.0, 100e-6) != pytest.approx(0.9264 + 1.32e4 * (3e-6 - 1e-6 * 0.0736), abs=1e-4)


def test_trip_stops_at_the_top_of_the_ramp_but_the_release_does_not():
    trip = flat_model(lag=2e-6, delay=3e-6)
    assert trip.trip(27.0, 10e-6) == pytest.approx(model.TOP)
    assert trip.release(27.0, 10e-6) == pytest.approx(0.9 / 1.32e5 + 5e-6, rel=1e-12)


def test_taps_crossing_after_the_top_take_the_delay_at_the_top():
    trip = flat_model(lag=4e-6, delay=3e-6, per_volt=-1e-6)
    time, supply = trip.cross(27.0, 10e-6)
    assert supply == model.TOP
    assert trip.release(27.0, 10e-6) == pytest.approx(time + 3e-6 - 1e-6 * 0.32, rel=1e-12)


def test_shift_moves_the_crossing():
    trip = flat_model()
    assert trip.trip(27.0, 1e-3, 2e-3) - trip.trip(27.0, 1e-3) == pytest.approx(2e-3, abs=1e-12)
    assert trip.trip(27.0, 1e-3, -2e-3) - trip.trip(27.0, 1e-3) == pytest.approx(-2e-3, abs=1e-12)


def test_sigma_divides_by_the_slope():
    assert flat_model(sigma_input=5e-3).sigma(27.0) == pytest.approx(2e-3)
    assert flat_model(sigma_input=10e-3).sigma(27.0) == pytest.approx(4e-3)


def test_draw_shift_of_a_known_draw():
    assert model.draw_shift(1e-3, -1.5e-3, 2.5) == pytest.approx(1e-3)
    assert model.draw_shift(-1.5e-3, 1e-3, 2.5) == pytest.approx(-1e-3)
    with pytest.raises(model.ModelError):
        model.draw_shift(1e-3, 0.0, 0.0)


# against the transistors

def test_difference_by_trips_below_the_top():
    assert model.difference_mv(100e-6, (72.0e-6, 0.9504), (72.1e-6, 0.9510)) == pytest.approx(0.6)
    assert model.difference_mv(100e-6, (72.1e-6, 0.9510), (72.0e-6, 0.9504)) == pytest.approx(0.6)


def test_difference_by_release_times_past_the_top():
    # 100 ns on the 10 us ramp is 13.2 mV, whichever side releases after the top
    assert model.difference_mv(10e-6, (10.3e-6, 1.32), (10.2e-6, 1.32)) == pytest.approx(13.2)
    assert model.difference_mv(10e-6, (9.95e-6, 1.3134), (10.05e-6, 1.32)) == pytest.approx(13.2)
    assert model.difference_mv(10e-6, (10.05e-6, 1.32), (9.95e-6, 1.3134)) == pytest.approx(13.2)
    assert model.by_time(10e-6, (10.05e-6, 1.32), (9.95e-6, 1.3134))
    assert not model.by_time(10e-6, (9.9e-6, 1.3068), (9.95e-6, 1.3134))


def test_error_takes_the_largest_difference_either_way():
    def point(trip):
        return (trip / 1.32e3, trip)

    measured = {(-40, 1e-3): point(0.899), (27, 1e-3): point(0.902), (105, 1e-3): point(0.898)}

    def error(trips):
        return model.error_mv({key: point(trip) for key, trip in zip(measured, trips)}, measured)

    assert error((0.899, 0.905, 0.897)) == pytest.approx(3.0)
    assert error((0.899, 0.899, 0.897)) == pytest.approx(3.0)
    assert error((0.892, 0.902, 0.898)) == pytest.approx(7.0)
    assert error((0.899, 0.902, 0.905)) == pytest.approx(7.0)


def test_error_of_unequal_points_fails():
    with pytest.raises(model.ModelError):
        model.error_mv({(-40, 1e-3): (0.7e-3, 0.9)}, {(105, 1e-3): (0.7e-3, 0.9)})
    with pytest.raises(model.ModelError):
        model.error_mv({}, {})


def test_drift_in_both_orders():
    assert model.drift_mv([0.899, 0.902, 0.896]) == pytest.approx(6.0)
    assert model.drift_mv([0.896, 0.902, 0.899]) == pytest.approx(6.0)
    with pytest.raises(model.ModelError):
        model.drift_mv([0.9])


def test_spread_of_a_known_sample():
    assert model.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(model.ModelError):
        model.spread([1.0, 2.0])


# sweeps as ngspice writes them

def test_sweep_reads_named_columns():
    sweep = model.read_sweep(CASES / "taps.dat", ("v(vn)", "v(vp)"))
    assert sweep.x[1] == pytest.approx(0.862)
    assert sweep.columns["v(vp)"][-1] == pytest.approx(0.38)
    assert model.static_trip(sweep.x, sweep.columns["v(vn)"], sweep.columns["v(vp)"], 0.0) == pytest.approx(
        0.9, abs=1e-6)


def test_missing_sweep_fails():
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_sweep(CASES / "absent.dat", ("v(vn)",))


def test_sweep_without_the_column_fails():
    with pytest.raises(model.ModelError, match="no column"):
        model.read_sweep(CASES / "taps.dat", ("v(rst)",))


def test_garbled_sweep_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_sweep(CASES / "taps_garbled.dat", ("v(vn)", "v(vp)"))


def test_sweep_with_a_short_row_fails():
    with pytest.raises(model.ModelError, match="unequal"):
        model.read_sweep(CASES / "taps_short_row.dat", ("v(vn)", "v(vp)"))


def test_sweep_with_nan_fails():
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_sweep(CASES / "taps_nan.dat", ("v(vn)", "v(vp)"))
