"""Datasheet plots of the trip model and the brown-out waveform, drawn from the results of a signoff run."""

import argparse
import json
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib
from matplotlib.lines import Line2D
from matplotlib.patches import Patch

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from trip_model import TripModel  # noqa: E402

LIMITS = ROOT / "signoff/okepor.limits.toml"
SPEC = ROOT / "build/signoff/okepor/spec"
MODEL_PARAMETERS = ("crossing", "lag", "delay", "slope", "sigma_input", "noise")
SIZE = (5, 3.5)
DPI = 100

# the model's block runs end at the 1 ms ramp, so longer ramps are extrapolated
FITTED_RAMP = 1e-3
RAMP_TEMPERATURE = 27.0


class PlotError(Exception):
    pass


def locked_corners(limits=LIMITS):
    try:
        corners = [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"{limits}: no corners ({error})") from None
    if not corners:
        raise PlotError(f"{limits}: no corners")
    return corners


def parse_point(key):
    """'<T> <ramp>us' as (temperature in C, ramp time in s)."""
    try:
        temperature, ramp = key.split()
        if not ramp.endswith("us"):
            raise ValueError
        return float(temperature), float(ramp[:-2]) * 1e-6
    except ValueError:
        raise PlotError(f"point '{key}' is not '<temperature> <ramp>us'") from None


def load_model(path, corner):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no model record at {path}")
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: not a JSON record ({error})") from None
    if not isinstance(record, dict):
        raise PlotError(f"{path}: not a JSON object")

    for key in ("corner", "fit_temperatures", "whole_detector_v", "model"):
        if key not in record:
            raise PlotError(f"{path}: no '{key}'")
    if not isinstance(record["whole_detector_v"], dict) or not isinstance(record["model"], dict):
        raise PlotError(f"{path}: 'whole_detector_v' and 'model' must be objects")
    try:
        fit_temperatures = [float(value) for value in record["fit_temperatures"]]
    except (TypeError, ValueError):
        raise PlotError(f"{path}: 'fit_temperatures' is not a list of numbers") from None
    if record["corner"] != corner:
        raise PlotError(f"{path}: corner is '{record['corner']}', expected '{corner}'")
    missing = [name for name in MODEL_PARAMETERS if name not in record["model"]]
    if missing:
        raise PlotError(f"{path}: model has no {', '.join(missing)}")

    points = []
    for key, value in record["whole_detector_v"].items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"{path}: whole detector trip '{key}' is not a number")
        try:
            points.append((*parse_point(key), float(value)))
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
    if not points:
        raise PlotError(f"{path}: no whole detector trips")
    return {"coefficients": {name: record["model"][name] for name in MODEL_PARAMETERS}, "points": points,
            "fit_temperatures": fit_temperatures}


def load_brownout(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no brown-out waveform at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(vdd)", "v(reset_n)"]:
        raise PlotError(f"{path}: the first line is not 'time v(vdd) v(reset_n)'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}, line {number}: not three numbers")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two samples")
    return numpy.array(rows).T


def evaluate(coefficients, temperature, ramp_time):
    try:
        trip = float(TripModel(**coefficients).trip(temperature, ramp_time))
    except (TypeError, ValueError, IndexError, KeyError) as error:
        raise PlotError(f"trip model at {temperature} C, {ramp_time * 1e6:g} us: {error}") from None
    if not math.isfinite(trip):
        raise PlotError(f"trip model at {temperature} C, {ramp_time * 1e6:g} us: {trip}")
    return trip


def corner_colors(corners):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corners)}


def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def finish(figure, axes, run, path, handles=None, columns=1):
    # room above the curves keeps the legend off them
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.3 * (top - bottom))
    axes.legend(handles=handles, fontsize=6.5, loc="upper right", ncol=columns)
    lines = textwrap.wrap(run, 120)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.02 + 0.025 * len(lines), 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_trip_temperature(models, run, path):
    corners = list(models)
    figure, axes = new_figure(f"Rising trip on a 1 ms ramp, {', '.join(corners)}")
    temperatures = numpy.linspace(-40, 105, 59)
    colors = corner_colors(corners)

    for corner, model in models.items():
        curve = [evaluate(model["coefficients"], float(t), 1e-3) for t in temperatures]
        axes.plot(temperatures, curve, color=colors[corner], linewidth=1.2)
        points = [(t, v) for t, ramp, v in model["points"] if math.isclose(ramp, 1e-3)]
        if points:
            axes.plot(*zip(*points), "o", color=colors[corner], markersize=4)

    handles = [Line2D([], [], color=colors[corner], linewidth=1.2, label=corner) for corner in corners]
    handles += [Line2D([], [], color="k", linewidth=1.2, label="model"),
                Line2D([], [], color="k", marker="o", markersize=4, linestyle="", label="whole detector")]
    axes.set_xlabel("Temperature (°C)", fontsize=8)
    axes.set_ylabel("Rising trip (V)", fontsize=8)
    finish(figure, axes, run, path, handles, columns=2)


def plot_trip_ramp(models, run, path):
    corners = list(models)
    colors = corner_colors(corners)

    # curves at the temperatures of the block runs, with the whole detector's trips there
    temperatures = {RAMP_TEMPERATURE}
    for model in models.values():
        temperatures |= set(model["fit_temperatures"])
    temperatures = sorted(temperatures, reverse=True)
    figure, axes = new_figure(f"Rising trip against ramp time, {', '.join(corners)}")

    ramps = numpy.logspace(-5, -2, 61)
    styles = ["-", "--", ":", "-."]
    markers = ["o", "s", "^", "v"]
    for corner, model in models.items():
        for order, temperature in enumerate(temperatures):
            curve = [evaluate(model["coefficients"], temperature, float(r)) for r in ramps]
            axes.plot(ramps * 1e6, curve, styles[order % len(styles)], color=colors[corner], linewidth=1.2)
            points = [(ramp * 1e6, v) for t, ramp, v in model["points"] if t == temperature]
            if points:
                axes.plot(*zip(*points), markers[order % len(markers)], color=colors[corner], markersize=4)

    axes.axvspan(FITTED_RAMP * 1e6, 1e4, color="0.9", zorder=0)
    handles = [Line2D([], [], color=colors[corner], linewidth=1.2, label=corner) for corner in corners]
    for order, temperature in enumerate(temperatures):
        handles.append(Line2D([], [], color="k", linestyle=styles[order % len(styles)], linewidth=1.2,
                              marker=markers[order % len(markers)], markersize=4,
                              label=f"model and whole detector, {temperature:g} °C"))
    handles.append(Patch(color="0.9", label="model extrapolated"))
    axes.set_xscale("log")
    axes.set_xlim(10, 1e4)
    axes.set_xlabel("Supply ramp time, 0 to 1.32 V (us)", fontsize=8)
    axes.set_ylabel("Rising trip (V)", fontsize=8)
    finish(figure, axes, run, path, handles)


def plot_brownout(waveform, corner, run, path):
    time, vdd, reset = waveform
    figure, axes = new_figure(f"Brown-out, {corner}")
    axes.plot(time * 1e3, vdd, linewidth=2.4, alpha=0.6, label="VDD")
    axes.plot(time * 1e3, reset, linewidth=1.0, label="RESET_N")
    axes.set_xlabel("Time (ms)", fontsize=8)
    axes.set_ylabel("Voltage (V)", fontsize=8)
    finish(figure, axes, run, path)


def draw(run, models_folder, brownout_folder, out, limits=LIMITS):
    if not run.strip():
        raise PlotError("--run must name the run that made the figures")
    models = {corner: load_model(Path(models_folder, corner, "model.json"), corner)
              for corner in locked_corners(limits)}
    brownout_folder = Path(brownout_folder)
    waveform = load_brownout(brownout_folder / "brownout.dat")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = [out / "trip_temperature.png", out / "trip_ramp.png", out / "brownout.png"]
    plot_trip_temperature(models, run, written[0])
    plot_trip_ramp(models, run, written[1])
    plot_brownout(waveform, brownout_folder.resolve().name, run, written[2])
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True,
                        help="the run that made the results, printed under every plot")
    parser.add_argument("--models", default=SPEC / "model",
                        help="folder of <corner>/model.json (default: that of signoff run)")
    parser.add_argument("--brownout", default=SPEC / "brownout/typical",
                        help="run folder of the brownout bench, named after its corner (default: that of signoff run)")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        written = draw(arguments.run, arguments.models, arguments.brownout, arguments.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
