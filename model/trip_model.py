"""Rising trip of okepor from its block simulations.

At temperature T the taps of the two dividers, vn(VDD, T) and vp(VDD, T), cross where

    vp(Vx, T) - vn(Vx, T) = offset(T)

with offset(T) the tap difference at which the comparator drives rst through half of VDD. On a supply ramp
from 0 to TOP in a time ramp_time the supply rises at r = TOP / ramp_time, the taps lag their static curves by
the time lag(T, ramp_time), and RESET_N follows their crossing after the comparator-to-RESET_N delay
delay(T, ramp_time), so that

    trip(T, ramp_time) = min(TOP, Vx(T) + r * (lag(T, ramp_time) + delay(T, ramp_time)))

lag and delay are each a quadratic in L = log10(ramp_time / 1 ms), and Vx, S and every coefficient in L a
quadratic in T, fitted to the block runs. Mismatch enters through the input:

    sigma_trip(T) = sqrt(sigma_div**2 + sigma_offset**2) / S(T),    S = d(vp - vn)/dVDD at Vx

with sigma_div the spread of vp - vn at the trip and sigma_offset that of the offset over seeded mismatch draws.
The noise on the trip is an estimate from .noise, the rms noise at the comparator output over the gain from VDD
to that output, because ngspice's devices make no noise in a transient.
"""

import math
from dataclasses import dataclass

import numpy as np

TOP = 1.32
SLOPE_WINDOW = 0.04


class ModelError(ValueError):
    pass


# runs as ngspice wrote them

@dataclass(frozen=True)
class Sweep:
    x: np.ndarray
    columns: dict


def read_sweep(path, names):
    """A table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if len(lines) < 4:
        raise ModelError(f"{path} holds fewer than three points")
    heading = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in names]
    missing = [name for name in wanted if name not in heading]
    if missing:
        raise ModelError(f"{path} has no column {', '.join(missing)}")
    if any(len(row) != len(heading) for row in lines[1:]):
        raise ModelError(f"{path} has rows of unequal length")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path} does not sweep upwards")
    return Sweep(table[:, 0], {name: table[:, heading.index(name)] for name in wanted})


def crossing(x, y, level=0.0, rising=True):
    """First x at which y passes level in the given direction, interpolated linearly."""
    x, y = np.asarray(x, float), np.asarray(y, float) - level
    if not rising:
        y = -y
    below = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(below) == 0:
        raise ModelError("the curve never crosses its level")
    index = below[0]
    return float(x[index] + (x[index + 1] - x[index]) * (-y[index]) / (y[index + 1] - y[index]))


# dividers and comparator at one temperature

def static_trip(supply, vn, vp, offset):
    """Vx, where vp - vn rises through the offset."""
    return crossing(supply, np.asarray(vp) - np.asarray(vn), offset)


def tap_slope(supply, vn, vp, at):
    """S, the slope of vp - vn at VDD = at, from a quadratic over the window around it."""
    supply = np.asarray(supply, float)
    near = np.abs(supply - at) <= SLOPE_WINDOW
    if near.sum() < 5:
        raise ModelError(f"too few points within {SLOPE_WINDOW} V of {at:.4f} V for the slope")
    coefficients = np.polyfit(supply[near] - at, (np.asarray(vp) - np.asarray(vn))[near], 2)
    return float(coefficients[1])


def tap_value(supply, tap, at):
    return float(np.interp(at, supply, tap))


def comparator_offset(difference, rst, vdd):
    """The tap difference at which rst falls through half of VDD."""
    return crossing(difference, np.asarray(rst) - np.asarray(vdd) / 2, 0.0, rising=False)


# over temperature

def quadratic(temperatures, values):
    """Coefficients of a quadratic in T through the points, least squares."""
    temperatures, values = np.asarray(temperatures, float), np.asarray(values, float)
    if len(temperatures) < 3 or len(set(temperatures)) != len(temperatures):
        raise ModelError("a quadratic in temperature needs three or more distinct temperatures")
    if not np.all(np.isfinite(values)):
        raise ModelError("a value to fit is not finite")
    return [float(value) for value in np.polyfit(temperatures, values, 2)]


def evaluate(coefficients, temperature):
    return float(np.polyval(coefficients, temperature))


def log_ramp(ramp_time):
    if ramp_time <= 0:
        raise ModelError("a ramp time must be positive")
    return math.log10(ramp_time / 1e-3)


def ramp_fit(ramp_times, values):
    """Coefficients of a quadratic in L = log10(ramp_time / 1 ms) through the points, least squares."""
    if len(set(ramp_times)) < 3:
        raise ModelError("a quadratic in the ramp time needs three or more distinct ramp times")
    if not np.all(np.isfinite(np.asarray(values, float))):
        raise ModelError("a value to fit is not finite")
    return [float(value) for value in np.polyfit([log_ramp(time) for time in ramp_times], values, 2)]


def surface_fit(points):
    """Coefficients in L, each a quadratic in T, from {(T, ramp_time): value}."""
    temperatures = sorted({temperature for temperature, _ in points})
    rows = []
    for temperature in temperatures:
        ramps = sorted(ramp for t, ramp in points if t == temperature)
        rows.append(ramp_fit(ramps, [points[temperature, ramp] for ramp in ramps]))
    return [quadratic(temperatures, [row[index] for row in rows]) for index in range(3)]


def surface(coefficients, temperature, ramp_time):
    return float(np.polyval([evaluate(row, temperature) for row in coefficients], log_ramp(ramp_time)))


@dataclass(frozen=True)
class TripModel:
    crossing: list      # Vx(T), V
    lag: list           # lag(T, L), s
    delay: list         # delay(T, L), s
    slope: list         # S(T), V/V
    sigma_input: float  # sqrt(sigma_div**2 + sigma_offset**2), V
    noise: float        # rms trip noise at the temperature of the noise run, V

    def static(self, temperature):
        return evaluate(self.crossing, temperature)

    def late(self, temperature, ramp_time):
        return surface(self.lag, temperature, ramp_time) + surface(self.delay, temperature, ramp_time)

    def trip(self, temperature, ramp_time):
        rate = TOP / ramp_time
        return min(TOP, self.static(temperature) + rate * self.late(temperature, ramp_time))

    def sigma(self, temperature):
        return self.sigma_input / evaluate(self.slope, temperature)


# against the transistors

def error_mv(predicted, measured):
    """Largest difference in mV between the model and the runs, over the points that both hold."""
    if not predicted or set(predicted) != set(measured):
        raise ModelError("the model and the runs do not hold the same points")
    return max(abs(predicted[key] - measured[key]) for key in predicted) * 1e3


def drift_mv(trips):
    """Highest minus lowest trip, in mV."""
    values = list(trips)
    if len(values) < 2:
        raise ModelError("a drift needs two or more trips")
    return (max(values) - min(values)) * 1e3


def spread(values):
    """Standard deviation of a sample, with n - 1."""
    values = np.asarray(list(values), float)
    if len(values) < 3 or not np.all(np.isfinite(values)):
        raise ModelError("a spread needs three or more finite values")
    return float(np.std(values, ddof=1))
