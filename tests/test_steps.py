import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import steps  # noqa: E402


def departure(tau, step=1e-9, stop=2e-6, start=1e-6):
    time = np.arange(0, stop, step)
    return time, np.where(time < start, 0.0, 1e-4 * np.exp((time - start) / tau))


def test_growth_time_of_an_exponential():
    time, value = departure(30e-9)
    assert steps.growth_time(time, value) == pytest.approx(30e-9, rel=1e-6)


def test_growth_time_takes_the_fastest_part():
    time = np.arange(0, 2e-6, 1e-9)
    slow = 1e-4 * np.exp(time / 200e-9)
    fast = np.where(time < 1e-6, slow, slow[1000] * np.exp((time - 1e-6) / 20e-9))
    assert steps.growth_time(time, fast) == pytest.approx(20e-9, rel=0.05)
    fast_first = np.where(time < 1e-6, 1e-4 * np.exp(time / 20e-9), 0.0)
    assert steps.growth_time(time, np.minimum(fast_first, 1.0)) == pytest.approx(20e-9, rel=0.05)


def test_growth_time_without_departure_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(ValueError, match="never grows"):
        steps.growth_time(time, np.full_like(time, 2e-3))


def test_slope_of_a_weak_inversion_sweep(tmp_path):
    gate = np.arange(0, 0.4, 2e-3)
    current = 1e-12 * np.exp(gate / 0.03)
    path = tmp_path / "sweep.dat"
    np.savetxt(path, np.column_stack([gate, current]))
    assert steps.slope(path) == pytest.approx(0.03, rel=1e-6)


def test_slope_of_a_flat_sweep_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    np.savetxt(path, np.column_stack([np.arange(0, 0.4, 2e-3), np.zeros(200)]))
    with pytest.raises(ValueError, match="no rising current"):
        steps.slope(path)


def test_bound_grows_with_the_regeneration_time_and_the_slope():
    assert steps.bound(25e-9, 0.0232, 1.05) == pytest.approx(
        25e-9 * math.log(0.0232 * math.log(11) / (7 * 1e-4 * 1.05)))
    assert steps.bound(50e-9, 0.0232, 1.05) > steps.bound(25e-9, 0.0232, 1.05)
    assert steps.bound(25e-9, 0.04, 1.05) > steps.bound(25e-9, 0.0232, 1.05)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        steps.regenerations(tmp_path / "nodes.dat", "1 ms")
