#!/usr/bin/env python3
"""Block simulations of the extracted okepor at the corner that signoff sets, the trip model fitted to them,
and the model against the whole detector."""

import dataclasses
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import trip_model as model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import kit  # noqa: E402

FIT_TEMPERATURES = (-40.0, 27.0, 105.0)
RAMPS = (1e-3, 100e-6, 10e-6)
TEMPERATURES = (-40.0, 0.0, 27.0, 70.0, 105.0)
COMPARED = {1e-3: TEMPERATURES, 100e-6: TEMPERATURES, 30e-6: TEMPERATURES, 10e-6: TEMPERATURES}
TOP = model.TOP
START = 0.7
SWEEP_STEP = 2e-3
OFFSET_SPAN = 0.015
OFFSET_STEP = 1e-4
# supplies of the forced crossings, above the static crossing
CROSSING_RISES = (0.0, 0.12, 0.24, 0.36)
CROSSING_CEILING = TOP - 0.01
LEAD = 0.05
SEEDS = tuple(range(1, 31))
DRAW_SPAN = 8e-3
NOISE_LOW = 10.0
NOISE_TEMPERATURE = 27.0
TIMEOUT = 900
# ngspice runs side by side, one thread and one folder each
WORKERS = 3
PORTS = ("vn", "vp", "rst", "out")
# the probed core with 1 pF on each output
DUT = "xdut vdd 0 reset_n por bod_n vn vp rst out okepor_probe\ncload reset_n 0 1p\ncpor por 0 1p\ncbod bod_n 0 1p"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


# signoff's environment

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return header.read_text(), netlist.read_text(), folder


def probe_netlist(text):
    """The extracted okepor with its tap, comparator and Schmitt nets brought out as ports."""
    pattern = r"(?im)^\.subckt\s+okepor\s+vdd\s+vss\s+reset_n\s+por\s+bod_n\s*$"
    if len(re.findall(pattern, text)) != 1:
        raise BenchError("the netlist holds no single '.subckt okepor vdd vss reset_n por bod_n'")
    for net in PORTS:
        if not re.search(rf"(?m)\s{net}(?=\s|$)", text):
            raise BenchError(f"the netlist has no net {net}")
    return re.sub(pattern, ".subckt okepor_probe vdd vss reset_n por bod_n " + " ".join(PORTS), text)


def mismatch_header(header, seed):
    """The corner's model sections with mismatch, and a fixed seed."""
    lines = []
    for line in header.splitlines():
        match = re.match(r"(?i)^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)$", line.strip())
        if match and not match.group(2).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "_mismatch" not in text:
        raise BenchError("the header has no model section that takes mismatch")
    # ngspice keeps the first seed that it reads, so the header's own is replaced
    text, count = re.subn(r"(?im)^(\.option\b.*?\bseed=)\d+", rf"\g<1>{seed}", text)
    return text if count else text + f".option seed={seed}\n"


# ngspice

class Simulator:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.sp").write_text(header)
        (folder / "probe.spice").write_text(netlist)
        (folder / ".spiceinit").write_text(kit.spiceinit())

    def part(self, name):
        """A simulator in a folder of its own under this one, for runs side by side."""
        return Simulator(self.folder / name, self.header, self.netlist)

    def deck(self, title, body, header="header.sp"):
        return f"* {title}\n.include {header}\n.include probe.spice\n{body}\n.end\n"

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment,
                                    capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{name}: ngspice ran past {TIMEOUT} s") from error
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted", log):
            raise BenchError(f"{name}: ngspice failed, see {self.folder / (name + '.log')}\n{log[-1500:]}")
        return log


def printed(log, name):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return float(found[0])


def label(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}"


def ramp_label(ramp):
    return f"{ramp * 1e6:g}us"


def point_label(temperature, ramp):
    return f"{temperature:g} {ramp_label(ramp)}"


def fitted(temperature, ramp):
    return temperature in FIT_TEMPERATURES and ramp in RAMPS


# block runs

def tap_sweeps(simulator):
    """vn and vp against VDD with the hysteresis switch held open, as on a rising supply."""
    lines = ["vsup vdd 0 0", "vhold rst vdd 0", DUT, ".control", "set wr_singlescale", "set wr_vecnames"]
    for temperature in FIT_TEMPERATURES:
        lines += [f"option temp={temperature:g}", f"dc vsup 0 {TOP} {SWEEP_STEP}",
                  f"wrdata taps_{label(temperature)}.dat v(vn) v(vp)", "destroy all"]
    lines.append(".endc")
    simulator.run("taps", simulator.deck("okepor taps, hysteresis switch open", "\n".join(lines)))
    return {temperature: model.read_sweep(simulator.folder / f"taps_{label(temperature)}.dat", ("v(vn)", "v(vp)"))
            for temperature in FIT_TEMPERATURES}


def offset_sweeps(simulator, points):
    """rst and out against the tap difference, the taps driven at their crossing."""
    lines = ["vsup vdd 0 1", "vcommon common 0 0.3", "vdifference difference 0 0",
             "bvp vp 0 v=v(common)+v(difference)/2", "bvn vn 0 v=v(common)-v(difference)/2",
             DUT, ".control", "set wr_singlescale", "set wr_vecnames"]
    for temperature in FIT_TEMPERATURES:
        supply, common = points[temperature]
        lines += [f"option temp={temperature:g}", f"alter vsup dc={supply:.6f}", f"alter vcommon dc={common:.6f}",
                  f"dc vdifference {-OFFSET_SPAN} {OFFSET_SPAN} {OFFSET_STEP}",
                  f"wrdata offset_{label(temperature)}.dat v(rst) v(vdd)", "destroy all"]
    lines.append(".endc")
    simulator.run("offset", simulator.deck("okepor comparator offset, taps driven", "\n".join(lines)))
    return {temperature: model.read_sweep(simulator.folder / f"offset_{label(temperature)}.dat", ("v(rst)", "v(vdd)"))
            for temperature in FIT_TEMPERATURES}


def start_for(ramp):
    # the taps settle within a few us, so a slow ramp may start at START from its operating point; a fast one
    # starts at 0 V, or the lag would still be building up at the trip
    return START if ramp >= 1e-3 else 0.0


def step_bound(ramp):
    # the Schmitt trigger's regeneration bounds the step (design notes, Timestep too small at the release)
    return {1e-3: 80e-9, 100e-6: 50e-9}.get(ramp, 10e-9)


def stop_time(ramp, start, level):
    """Long enough for the release after the supply passes level."""
    passing = (level - start) / TOP * ramp
    return min((TOP - start) / TOP * ramp + 20e-6, passing + max(10e-6, 0.02 * ramp))


def early(ramp, start):
    # crossings of half VDD under 0.6 V are not the trip
    return max(0.0, (0.6 - start) / TOP * ramp)


def ramp_deck(simulator, name, title, body, ramp, start, temperatures, stop, measures, saves, written=()):
    """Supply ramps at the rate of a ramp from 0 to TOP in ramp, from start, through the supply line and the
    decoupling at the pin, one after the other at each temperature; the measured values by temperature."""
    step = step_bound(ramp)
    rise = (TOP - start) / TOP * ramp
    lines = [f"vsrc src 0 pwl(0 {start:.6f} {rise:.6g} {TOP})", "rsupply src vdd 10", "cdecouple vdd 0 100p",
             body, "bhalf half 0 v=v(vdd)/2", "bdelta delta 0 v=v(vp)-v(vn)", ".save " + " ".join(saves),
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for temperature in temperatures:
        lines += [f"option temp={temperature:g}", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}"]
        for key, measure in measures(temperature).items():
            result = f"{key}_{label(temperature)}"
            lines += [f"let {key} = -1", f"meas tran {key} {measure}",
                      f"if {key} < 0", f"  echo no {result}", "  quit 1", "end", f"echo result_{result} = $&{key}"]
        if written:
            lines.append(f"wrdata {name}_{label(temperature)}.dat " + " ".join(written))
        lines.append("destroy all")
    lines.append(".endc")
    log = simulator.run(name, simulator.deck(title, "\n".join(lines)))
    return {temperature: {key: printed(log, f"result_{key}_{label(temperature)}") for key in measures(temperature)}
            for temperature in temperatures}


def release_measures(ramp, start):
    return {"t_release": f"when v(reset_n)=v(half) rise=1 td={early(ramp, start):.6g}",
            "v_release": "find v(vdd) at=t_release"}


def whole_detector(simulator, ramp, temperatures, statics):
    """Release time and trip of the whole detector on a ramp, as the trip bench measures them; the 1 ms ramp
    starts at START from its operating point, as the lag runs do."""
    start = start_for(ramp)
    stop = max(stop_time(ramp, start, statics[temperature]) for temperature in temperatures)
    values = ramp_deck(simulator, f"whole_{ramp_label(ramp)}", "okepor on a supply ramp", DUT, ramp, start,
                       temperatures, stop, lambda temperature: release_measures(ramp, start),
                       ("v(vdd)", "v(reset_n)", "v(half)"))
    # release times count from where the ramp would have left 0 V
    return {temperature: (value["t_release"] + start / TOP * ramp, value["v_release"])
            for temperature, value in values.items()}


def lag(simulator, ramp, statics, offsets):
    """The time by which the loaded taps reach the offset after their static curves do, the supply there, and
    the taps' waveforms (in lag_<ramp>_<temperature>.dat)."""
    start = start_for(ramp)
    name = f"lag_{ramp_label(ramp)}"
    body = DUT + "\nvhold rst vdd 0"

    def measures(temperature):
        return {"t_static": f"when v(vdd)={statics[temperature]:.6f} rise=1",
                "t_cross": f"when v(delta)={offsets[temperature]:.6f} rise=1",
                "v_cross": "find v(vdd) at=t_cross"}

    stop = max(stop_time(ramp, start, statics[temperature]) for temperature in FIT_TEMPERATURES)
    values = ramp_deck(simulator, name, "okepor taps on a supply ramp, hysteresis switch open", body, ramp, start,
                       FIT_TEMPERATURES, stop, measures, ("v(vdd)", "v(vn)", "v(vp)", "v(delta)"),
                       ("v(vn)", "v(vp)"))
    return {temperature: (value["t_cross"] - value["t_static"], value["t_cross"], value["v_cross"],
                          model.read_sweep(simulator.folder / f"{name}_{label(temperature)}.dat", ("v(vn)", "v(vp)")))
            for temperature, value in values.items()}


def forced_taps(waveform, shift, interval):
    """PWL sources that replay the taps of a lag run shifted later by shift, holding the first value before."""
    # a PWL corner is a breakpoint of the transient, so the taps are resampled on a coarser grid
    times = np.arange(0.0, waveform.x[-1] + shift, interval)
    sources = []
    for net in ("vn", "vp"):
        values = np.interp(times - shift, waveform.x, waveform.columns[f"v({net})"])
        sources.append(f"vforce{net} {net} 0 pwl(" + " ".join(f"{time:.6e} {value:.6f}"
                                                              for time, value in zip(times, values)) + ")")
    return "\n".join(sources)


def comparator_delay(simulator, ramp, temperature, static, offset, lag_run):
    """Delay from the comparator's input crossing to RESET_N, with the loaded taps of the lag run replayed so that
    they cross at each supply of CROSSING_RISES; (supplies, delays)."""
    start = start_for(ramp)
    rate = TOP / ramp
    _, crossing_time, crossing_supply, waveform = lag_run
    supplies, delays = [], []
    for index, rise in enumerate(CROSSING_RISES):
        target = min(CROSSING_CEILING, static + rise)
        # a ramp from 0 keeps its start and the taps move in time, so that the comparator keeps the history of the
        # ramp; the 1 ms ramp, slow enough to start from an operating point, starts LEAD under the crossing
        if start > 0:
            supply_start, shift = target - LEAD, LEAD / rate - crossing_time
        else:
            supply_start, shift = 0.0, (target - crossing_supply) / rate
        body = "\n".join([DUT, forced_taps(waveform, shift, 4 * step_bound(ramp))])
        measures = {"t_cross": f"when v(delta)={offset:.6f} rise=1 td={early(ramp, supply_start):.6g}",
                    "v_cross": "find v(vdd) at=t_cross"}
        measures.update(release_measures(ramp, supply_start))
        stop = stop_time(ramp, supply_start, max(target, supply_start))
        name = f"delay_{label(temperature)}_{ramp_label(ramp)}_{index}"
        values = ramp_deck(simulator, name, "okepor comparator and output on the replayed taps of the lag run", body,
                           ramp, supply_start, (temperature,), stop, lambda _: measures,
                           ("v(vdd)", "v(reset_n)", "v(half)", "v(delta)"))[temperature]
        supplies.append(values["v_cross"])
        delays.append(values["t_release"] - values["t_cross"])
    return supplies, delays


def draw_run(simulator, header, seed, points, offsets):
    """Tap difference at the static crossing and comparator offset of one seeded draw at each fitted
    temperature, with one instance of the core so that the draw is that of the trip bench's sample seed."""
    simulator.folder.joinpath(f"header_{seed}.sp").write_text(mismatch_header(header, seed))
    lines = ["vsup vdd 0 1", DUT,
             "rhold rst vdd 1", "vcommon common 0 0.3", "vdifference difference 0 0",
             "bvp vp_drive 0 v=v(common)+v(difference)/2", "bvn vn_drive 0 v=v(common)-v(difference)/2",
             "rdrivep vp_drive vp 1e12", "rdriven vn_drive vn 1e12",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for temperature in FIT_TEMPERATURES:
        supply, common = points[temperature]
        centre = offsets[temperature]
        # rst held and the taps free, then rst free and the taps driven through 1 ohm
        lines += [f"option temp={temperature:g}", f"alter vsup dc={supply:.6f}", f"alter vcommon dc={common:.6f}",
                  "alter rhold = 1", "alter rdrivep = 1e12", "alter rdriven = 1e12", "op",
                  "let difference = v(vp) - v(vn)", f"echo result_difference_{label(temperature)} = $&difference",
                  "destroy all", "alter rhold = 1e12", "alter rdrivep = 1", "alter rdriven = 1",
                  f"dc vdifference {centre - DRAW_SPAN:.6f} {centre + DRAW_SPAN:.6f} {OFFSET_STEP}",
                  f"wrdata draw_{seed}_{label(temperature)}.dat v(rst) v(vdd)", "destroy all"]
    lines.append(".endc")
    log = simulator.run(f"draw_{seed}", simulator.deck(f"okepor mismatch draw {seed}", "\n".join(lines),
                                                       f"header_{seed}.sp"))
    draws = {}
    for temperature in FIT_TEMPERATURES:
        sweep = model.read_sweep(simulator.folder / f"draw_{seed}_{label(temperature)}.dat", ("v(rst)", "v(vdd)"))
        draws[temperature] = (printed(log, f"result_difference_{label(temperature)}"),
                              model.comparator_offset(sweep.x, sweep.columns["v(rst)"], sweep.columns["v(vdd)"]))
    return draws


def noise(simulator, supply, corner_frequency):
    """rms noise referred to VDD, from 10 Hz up to the comparator's own corner frequency."""
    # KLU has no noise analysis with the kit's models, so this deck selects the sparse solver.
    # Its operating point took minutes of gmin and source stepping until the brown-out
    # Schmitt trigger was given its asserted state as a first guess; the supply lies
    # under the brown-out threshold here.
    body = "\n".join([
        ".option sparse", f"vsup vdd 0 dc {supply:.6f} ac 1", "vhold rst vdd 0",
        f".nodeset v(xdut.bod)={supply:.6f} v(xdut.bout)=0",
        DUT,
        ".control", f"option temp={NOISE_TEMPERATURE:g}",
        f"noise v(out) vsup dec 10 {NOISE_LOW:g} {corner_frequency:.6g}",
        "setplot noise2", "echo result_noise = $&inoise_total", ".endc"])
    log = simulator.run("noise", simulator.deck("okepor noise referred to the supply", body))
    return printed(log, "result_noise")


def figure_name(temperature):
    return f"sigma_{label(temperature)}_mv"


def main(arguments=()):
    static_only = list(arguments) == ["static"]
    if arguments and not static_only:
        raise BenchError(f"unknown arguments {' '.join(arguments)}; give none, or 'static'")
    header, netlist, folder = environment()
    simulator = Simulator(folder / "model", header, probe_netlist(netlist))

    # dividers and comparator, static
    sweeps = tap_sweeps(simulator)
    points = {}
    for temperature, sweep in sweeps.items():
        first = model.static_trip(sweep.x, sweep.columns["v(vn)"], sweep.columns["v(vp)"], 0.0)
        points[temperature] = (first, model.tap_value(sweep.x, sweep.columns["v(vn)"], first))
    offsets = {temperature: model.comparator_offset(sweep.x, sweep.columns["v(rst)"], sweep.columns["v(vdd)"])
               for temperature, sweep in offset_sweeps(simulator, points).items()}
    statics, slopes, crossing_points = {}, {}, {}
    for temperature, sweep in sweeps.items():
        vn, vp = sweep.columns["v(vn)"], sweep.columns["v(vp)"]
        statics[temperature] = model.static_trip(sweep.x, vn, vp, offsets[temperature])
        slopes[temperature] = model.tap_slope(sweep.x, vn, vp, statics[temperature])
        crossing_points[temperature] = (statics[temperature], model.tap_value(sweep.x, vn, statics[temperature]))
    crossing = model.quadratic(FIT_TEMPERATURES, [statics[t] for t in FIT_TEMPERATURES])
    static_drift = model.drift_mv(model.evaluate(crossing, float(t)) for t in range(-40, 106))
    if static_only:
        for temperature in FIT_TEMPERATURES:
            print(f"static trip at {temperature:g} C: {statics[temperature]:.5f} V, "
                  f"offset {offsets[temperature] * 1e3:.3f} mV")
        print(f"static_drift_mv = {static_drift:.3f}")
        return 0

    # dividers and comparator, on ramps
    pool = ThreadPoolExecutor(WORKERS)
    lag_runs = dict(zip(RAMPS, pool.map(
        lambda ramp: lag(simulator.part(f"lag_{ramp_label(ramp)}"), ramp, statics, offsets), RAMPS)))
    lags, crossings = {}, {}
    for ramp, runs in lag_runs.items():
        for temperature, run in runs.items():
            lags[temperature, ramp], crossings[temperature, ramp] = run[0], run[2]

    def delay(key):
        temperature, ramp = key
        part = simulator.part(f"delay_{label(temperature)}_{ramp_label(ramp)}")
        return comparator_delay(part, ramp, temperature, statics[temperature], offsets[temperature],
                                lag_runs[ramp][temperature])
    keys = [(temperature, ramp) for ramp in RAMPS for temperature in FIT_TEMPERATURES]
    delays = dict(zip(keys, pool.map(delay, keys)))

    # mismatch, one draw of the whole core for each seed of the trip bench
    by_seed = dict(zip(SEEDS, pool.map(
        lambda seed: draw_run(simulator.part(f"draw_{seed}"), header, seed, crossing_points, offsets), SEEDS)))
    shifts, sigma_inputs = {}, {}
    for temperature in FIT_TEMPERATURES:
        inputs = [by_seed[seed][temperature][1] - by_seed[seed][temperature][0] for seed in SEEDS]
        sigma_inputs[temperature] = model.spread(inputs)
        shifts[temperature] = [model.draw_shift(by_seed[seed][temperature][1], by_seed[seed][temperature][0],
                                                slopes[temperature]) for seed in SEEDS]

    trip = model.TripModel(
        crossing=crossing, lag=model.surface_fit(lags), delay=model.volume_fit(delays),
        slope=model.quadratic(FIT_TEMPERATURES, [slopes[t] for t in FIT_TEMPERATURES]),
        sigma_input=model.quadratic(FIT_TEMPERATURES, [sigma_inputs[t] for t in FIT_TEMPERATURES]), noise=0.0)

    # noise faster than the comparator's delay on the 1 ms ramp averages out
    delay_1ms = trip.release(NOISE_TEMPERATURE, 1e-3) - trip.cross(NOISE_TEMPERATURE, 1e-3)[0]
    corner_frequency = 1 / (2 * np.pi * delay_1ms)
    trip = dataclasses.replace(trip, noise=noise(simulator, statics[NOISE_TEMPERATURE], corner_frequency))

    # the whole detector
    def whole(ramp):
        temperatures = COMPARED[ramp]
        return whole_detector(simulator.part(f"whole_{ramp_label(ramp)}"), ramp, temperatures,
                              {t: trip.static(t) for t in temperatures})
    measured = {}
    for ramp, values in zip(COMPARED, pool.map(whole, COMPARED)):
        for temperature, value in values.items():
            measured[temperature, ramp] = value
    pool.shutdown()
    predicted = {key: (trip.release(*key), trip.trip(*key)) for key in measured}
    differences = {key: model.difference_mv(key[1], predicted[key], measured[key]) for key in measured}

    def worst(keep):
        chosen = [key for key in measured if keep(*key)]
        return model.error_mv({key: predicted[key] for key in chosen}, {key: measured[key] for key in chosen})

    errors = {
        "error_mv": worst(lambda t, r: r == 1e-3),
        "error_100us_mv": worst(lambda t, r: r == 100e-6 and fitted(t, r)),
        "error_10us_mv": worst(lambda t, r: r == 10e-6 and fitted(t, r)),
        "error_30us_mv": worst(lambda t, r: r == 30e-6),
        "error_100us_unfitted_mv": worst(lambda t, r: r == 100e-6 and not fitted(t, r)),
        "error_10us_unfitted_mv": worst(lambda t, r: r == 10e-6 and not fitted(t, r)),
        "error_fitted_mv": worst(fitted),
        "error_unfitted_mv": worst(lambda t, r: not fitted(t, r)),
    }
    drift = model.drift_mv(trip.trip(float(t), 1e-3) for t in range(-40, 106))
    draw_trips = {temperature: [trip.trip(temperature, 1e-3, shift) for shift in shifts[temperature]]
                  for temperature in FIT_TEMPERATURES}

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "fit_temperatures": FIT_TEMPERATURES,
        "fit_ramps_s": RAMPS, "offset_v": offsets, "static_v": statics, "slope": slopes,
        "lag_s": {point_label(*key): value for key, value in lags.items()},
        "crossing_supply_v": {point_label(*key): value for key, value in crossings.items()},
        "delay_points": {point_label(*key): {"supply_v": supplies, "delay_s": values}
                         for key, (supplies, values) in delays.items()},
        "whole_detector_v": {point_label(*key): value[1] for key, value in measured.items()},
        "whole_detector_s": {point_label(*key): value[0] for key, value in measured.items()},
        "model_v": {point_label(*key): value[1] for key, value in predicted.items()},
        "model_s": {point_label(*key): value[0] for key, value in predicted.items()},
        "difference_mv": {point_label(*key): value for key, value in differences.items()},
        "compared_by_time": [point_label(*key) for key in measured if model.by_time(key[1], predicted[key],
                                                                                     measured[key])],
        "unfitted": [point_label(*key) for key in measured if not fitted(*key)],
        "errors_mv": errors,
        "seeds": SEEDS,
        "draws": {f"{t:g}": {"difference_v": [by_seed[seed][t][0] for seed in SEEDS],
                             "offset_v": [by_seed[seed][t][1] for seed in SEEDS],
                             "trip_1ms_v": draw_trips[t]} for t in FIT_TEMPERATURES},
        "sigma_v": {f"{t:g}": trip.sigma(t) for t in FIT_TEMPERATURES},
        "noise_temperature": NOISE_TEMPERATURE, "noise_band_hz": (NOISE_LOW, corner_frequency),
        "model": trip.__dict__,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=str))

    for ramp in COMPARED:
        for temperature in COMPARED[ramp]:
            key = (temperature, ramp)
            (model_time, model_trip), (whole_time, whole_trip) = predicted[key], measured[key]
            rule = "release times" if model.by_time(ramp, predicted[key], measured[key]) else "trips"
            print(f"trip at {temperature:g} C on the {ramp_label(ramp)} ramp, "
                  f"{'fitted' if fitted(*key) else 'unfitted'}: "
                  f"model {model_trip:.5f} V at {model_time * 1e6:.4f} us, "
                  f"whole detector {whole_trip:.5f} V at {whole_time * 1e6:.4f} us, "
                  f"{differences[key]:.2f} mV apart by the {rule}")
    for temperature in FIT_TEMPERATURES:
        print(f"mismatch at {temperature:g} C over seeds {SEEDS[0]} to {SEEDS[-1]}: "
              f"spread of offset - difference {sigma_inputs[temperature] * 1e3:.3f} mV, "
              f"slope {slopes[temperature]:.3f}")
    for name, value in errors.items():
        print(f"{name} = {value:.3f}")
    print(f"drift_mv = {drift:.3f}")
    print(f"static_drift_mv = {static_drift:.3f}")
    for temperature in FIT_TEMPERATURES:
        print(f"{figure_name(temperature)} = {trip.sigma(temperature) * 1e3:.4f}")
    print(f"noise_uv = {trip.noise * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, model.ModelError, kit.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
