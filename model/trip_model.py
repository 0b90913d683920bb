"""Rising trip of okepor from its block simulations.

At temperature T the taps of the two dividers, vn(VDD, T) and vp(VDD, T), cross where

    vp(Vx, T) - vn(Vx, T) = offset(T)

with offset(T) the tap difference at which the comparator drives rst through half of VDD. On a supply ramp
from 0 to TOP in a time ramp_time the supply rises at r = TOP / ramp_time. The taps lag their static curves by
the time lag(T, ramp_time), so that they cross at

    t_cross = Vx(T) / r + lag(T, ramp_time),    V_cross = min(TOP, r * t_cross)

and RESET_N follows after the comparator-to-RESET_N delay, which depends on the supply at which the comparator
resolves:

    t_release = t_cross + delay(T, ramp_time, V_cross),    trip(T, ramp_time) = min(TOP, r * t_release)

lag is a quadratic in L = log10(ramp_time / 1 ms) and delay a quadratic in V_cross whose coefficients are
quadratics in L. Vx, S and every coefficient in L are quadratics in T, fitted to the block runs. Mismatch
draw k moves the crossing by

    shift_k(T) = (offset_k(T) - diff_k(T)) / S(T),    S = d(vp - vn)/dVDD at Vx

with diff_k the draw's tap difference vp - vn at Vx and offset_k its comparator offset, and

    sigma_trip(T) = sigma_input(T) / S(T)

with sigma_input the spread of offset_k - diff_k over the draws, a quadratic in T through its values at the
fitted temperatures. The noise on the trip is an estimate from .noise, the rms noise at the comparator output
over the gain from VDD to that output, because ngspice's devices make no noise in a transient.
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


def supply_fit(supplies, values):
    """Coefficients of a quadratic in VDD through the points, least squares."""
    supplies, values = np.asarray(supplies, float), np.asarray(values, float)
    if not np.all(np.isfinite(supplies)) or not np.all(np.isfinite(values)):
        raise ModelError("a value to fit is not finite")
    if len(supplies) != len(values) or len(set(supplies.tolist())) < 3:
        raise ModelError("a quadratic in the supply needs three or more distinct supplies")
    return [float(value) for value in np.polyfit(supplies, values, 2)]


def volume_fit(points):
    """Coefficients in VDD, each a surface in T and L, from {(T, ramp_time): (supplies, values)}."""
    rows = {key: supply_fit(*pair) for key, pair in points.items()}
    return [surface_fit({key: row[index] for key, row in rows.items()}) for index in range(3)]


def volume(coefficients, temperature, ramp_time, supply):
    return float(np.polyval([surface(row, temperature, ramp_time) for row in coefficients], supply))


@dataclass(frozen=True)
class TripModel:
    crossing: list      # Vx(T), V
    lag: list           # lag(T, L), s
    delay: list         # delay(T, L, V_cross), s
    slope: list         # S(T), V/V
    sigma_input: list   # spread of offset - diff over the draws, V, against T
    noise: float        # rms trip noise at the temperature of the noise run, V

    def static(self, temperature):
        return evaluate(self.crossing, temperature)

    def cross(self, temperature, ramp_time, shift=0.0):
        """t_cross and V_cross, the taps' crossing on the ramp; shift moves the static crossing (mismatch)."""
        rate = TOP / ramp_time
        time = (self.static(temperature) + shift) / rate + surface(self.lag, temperature, ramp_time)
        return time, min(TOP, rate * time)

    def release(self, temperature, ramp_time, shift=0.0):
        """t_release, from the start of the ramp at 0 V."""
        time, supply = self.cross(temperature, ramp_time, shift)
        return time + volume(self.delay, temperature, ramp_time, supply)

    def trip(self, temperature, ramp_time, shift=0.0):
        return min(TOP, TOP / ramp_time * self.release(temperature, ramp_time, shift))

    def sigma(self, temperature):
        return evaluate(self.sigma_input, temperature) / evaluate(self.slope, temperature)


def draw_shift(offset, difference, slope):
    """shift_k, the move of a mismatch draw's static crossing."""
    if slope <= 0:
        raise ModelError("the tap difference must rise with the supply at the crossing")
    return (offset - difference) / slope


# against the transistors

def difference_mv(ramp_time, model, measured):
    """Model against the runs at one point, each a (release time, trip) pair, in mV of supply.

    Where either releases after the top of the ramp, both trips read TOP, so the release times are compared,
    converted to supply at the ramp's rate."""
    (model_time, model_trip), (measured_time, measured_trip) = model, measured
    if by_time(ramp_time, model, measured):
        return abs(model_time - measured_time) * TOP / ramp_time * 1e3
    return abs(model_trip - measured_trip) * 1e3


def by_time(ramp_time, model, measured):
    """Whether the model or the runs release after the top of the ramp."""
    return max(model[0], measured[0]) > ramp_time


def error_mv(predicted, measured):
    """Largest difference in mV between the model and the runs over the points that both hold, each point
    keyed (temperature, ramp time) and valued (release time, trip)."""
    if not predicted or set(predicted) != set(measured):
        raise ModelError("the model and the runs do not hold the same points")
    return max(difference_mv(key[1], predicted[key], measured[key]) for key in predicted)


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
