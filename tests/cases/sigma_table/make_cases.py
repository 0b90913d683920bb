"""Writes the sigma table tests' inputs: a spec folder with the trip bench's sample runs and a model record.

The values are made up. At every temperature the five samples' trips lie 1 mV apart about a centre, so their
sigma is sqrt(2.5) mV, and each draw of the model lies 0.2 mV above its sample.
"""

import json
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNER = "typical"
CENTRES = {-40.0: 0.899, 27.0: 0.902, 105.0: 0.898}
SEEDS = (1, 2, 3, 4, 5)
STEPS = (-2, 1, 0, 2, -1)
MODEL_ABOVE = 0.2e-3


def transistor_trip(temperature, seed):
    return round(CENTRES[temperature] + 1e-3 * STEPS[seed - 1], 7)


def run_log(trip):
    return ("Circuit: * okepor rising trip on a 1 ms supply ramp\n\n"
            "  Measurements for Transient Analysis\n\n"
            f"rise_v              =  {trip:.6e}\n\n"
            "Total elapsed time (seconds) = 1.000 \n")


def record():
    draws = {f"{t:g}": {"trip_1ms_v": [transistor_trip(t, seed) + MODEL_ABOVE for seed in SEEDS]} for t in CENTRES}
    return {"source": "written by tests/cases/sigma_table/make_cases.py, made-up values", "corner": CORNER,
            "seeds": list(SEEDS), "draws": draws,
            "sigma_v": {f"{t:g}": math.sqrt(2.5) * 1e-3 for t in CENTRES}}


if __name__ == "__main__":
    for temperature in CENTRES:
        for seed in SEEDS:
            folder = HERE / "spec" / "trip" / f"{CORNER}_temp_{temperature:g}_sample_{seed}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text(run_log(transistor_trip(temperature, seed)))
    path = HERE / "spec" / "model" / CORNER / "model.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record(), indent=1) + "\n")
