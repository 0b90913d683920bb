"""Writes the plot tests' inputs: a model.json for each locked corner and a short brownout.dat.

The values are made up. They are shaped like the records of the model and brownout benches
but come from no simulation.
"""

import json
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent

# rising trip at -40, 27 and 105 C
TRIPS = {
    "typical": (0.899, 0.902, 0.898),
    "slow": (0.968, 0.970, 0.966),
    "fast": (0.833, 0.835, 0.831),
}
TEMPERATURES = (-40.0, 27.0, 105.0)
POINTS = ("-40 1000us", "0 1000us", "27 1000us", "70 1000us", "105 1000us", "-40 100us", "0 100us", "-40 30us",
          "27 30us", "-40 10us", "70 10us")
FITTED_RAMPS = ("1000us", "100us", "10us")


def record(corner, trips):
    crossing = numpy.polyfit(TEMPERATURES, trips, 2)
    model_v, model_s, whole_detector_v, whole_detector_s = {}, {}, {}, {}
    for index, key in enumerate(POINTS):
        temperature, ramp = key.split()
        ramp_time = float(ramp[:-2]) * 1e-6
        model_v[key] = round(float(numpy.polyval(crossing, float(temperature))) + 1e-6 / ramp_time, 5)
        whole_detector_v[key] = round(model_v[key] + 0.001 * (index % 3 - 1), 5)
        model_s[key] = model_v[key] / 1.32 * ramp_time
        whole_detector_s[key] = whole_detector_v[key] / 1.32 * ramp_time
    return {
        "source": "written by tests/cases/plots/make_cases.py, made-up values",
        "corner": corner,
        "fit_temperatures": TEMPERATURES,
        "static_v": {f"{t:g}": round(float(numpy.polyval(crossing, t)), 5) for t in TEMPERATURES},
        "whole_detector_v": whole_detector_v,
        "whole_detector_s": whole_detector_s,
        "model_v": model_v,
        "model_s": model_s,
        "unfitted": [key for key in POINTS
                     if float(key.split()[0]) not in TEMPERATURES or key.split()[1] not in FITTED_RAMPS],
        "model": {
            "crossing": [float(c) for c in crossing],
            "lag": [[0.0, 0.0, 0.0], [0.0, 0.0, -0.5e-6], [0.0, 1e-9, 1.5e-6]],
            "delay": [[[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]],
                      [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, -1e-6]],
                      [[0.0, 0.0, 0.0], [0.0, 0.0, -1e-6], [0.0, 2e-9, 3.5e-6]]],
            "slope": [0.0, 0.0, 1.8],
            "sigma_input": [0.0, 0.0, 0.004],
            "noise": 0.0001,
        },
    }


def brownout(vdd=1.2):
    corners = [(0, 0), (1e-3, vdd), (1.2e-3, vdd), (1.21e-3, 0.8), (1.26e-3, 0.8), (1.27e-3, vdd),
               (1.4e-3, vdd), (1.41e-3, 1.0), (1.46e-3, 1.0), (1.47e-3, vdd), (1.55e-3, vdd)]
    times = numpy.linspace(0, 1.55e-3, 32)
    supply = numpy.interp(times, *zip(*corners))
    released = (times > 0.76e-3) & ~((times > 1.213e-3) & (times < 1.265e-3))
    lines = [" time              v(vdd)            v(reset_n)       "]
    for time, level, high in zip(times, supply, released):
        lines.append(f" {time:.10e}  {level:.10e}  {level if high else 0.0:.10e} ")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for corner, trips in TRIPS.items():
        path = HERE / "model" / corner / "model.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record(corner, trips), indent=1) + "\n")
    path = HERE / "brownout" / "typical" / "brownout.dat"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(brownout())
