#!/usr/bin/env python3
"""Block simulations of the extracted okepor at the corner that signoff sets, the trip model fitted to them,
and the model against the whole detector."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import trip_model as model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import kit  # noqa: E402

FIT_TEMPERATURES = (-40.0, 27.0, 105.0)
COMPARED = {1e-3: (-40.0, 0.0, 27.0, 70.0, 105.0), 100e-6: (-40.0, 27.0, 105.0), 10e-6: (-40.0, 27.0, 105.0)}
RAMPS = tuple(COMPARED)
TOP = model.TOP
START = 0.7
SWEEP_STEP = 2e-3
OFFSET_SPAN = 0.015
OFFSET_STEP = 1e-4
SEEDS = tuple(range(1, 13))
MISMATCH_TEMPERATURE = 27.0
NOISE_LOW = 10.0
NOISE_TEMPERATURE = 27.0
TIMEOUT = 900
PORTS = ("vn", "vp", "rst", "out")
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
    pattern = r"(?im)^\.subckt\s+okepor\s+vdd\s+vss\s+reset_n\s*$"
    if len(re.findall(pattern, text)) != 1:
        raise BenchError("the netlist holds no single '.subckt okepor vdd vss reset_n'")
    for net in PORTS:
        if not re.search(rf"(?m)\s{net}(?=\s|$)", text):
            raise BenchError(f"the netlist has no net {net}")
    return re.sub(pattern, ".subckt okepor_probe vdd vss reset_n " + " ".join(PORTS), text)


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
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.sp").write_text(header)
        (folder / "probe.spice").write_text(netlist)
        (folder / ".spiceinit").write_text(kit.spiceinit())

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


# block runs

def tap_sweeps(simulator):
    """vn and vp against VDD with the hysteresis switch held open, as on a rising supply."""
    lines = ["vsup vdd 0 0", "vhold rst vdd 0", "xdut vdd 0 reset_n vn vp rst out okepor_probe",
             "cload reset_n 0 1p", ".control", "set wr_singlescale", "set wr_vecnames"]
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
             "xdut vdd 0 reset_n vn vp rst out okepor_probe", "cload reset_n 0 1p",
             ".control", "set wr_singlescale", "set wr_vecnames"]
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


def stop_time(ramp, start, static):
    """Long enough for the release after the supply passes the static trip."""
    passing = (static - start) / (TOP - start) * ramp
    return min(ramp + 20e-6, passing + max(20e-6, 0.05 * ramp))


def transient(simulator, name, title, body, ramp, temperature, measures, start, static):
    """One supply ramp at one temperature, from start to TOP in the time of a ramp from 0; the measured values."""
    step = step_bound(ramp)
    rise = (TOP - start) / TOP * ramp
    lines = [f"vsrc src 0 pwl(0 {start:g} {rise:.6g} {TOP})", "rsupply src vdd 10", body,
             "bhalf half 0 v=v(vdd)/2", ".save v(vdd) v(reset_n) v(half) v(delta)",
             ".control", f"option temp={temperature:g}",
             f"tran {step:.3g} {stop_time(ramp, start, static):.6g} 0 {step:.3g}"]
    for key, measure in measures.items():
        lines += [f"let {key} = -1", f"meas tran {key} {measure}",
                  f"if {key} < 0", f"  echo no {key}", "  quit 1", "end", f"echo result_{key} = $&{key}"]
    lines.append(".endc")
    log = simulator.run(f"{name}_{label(temperature)}_{ramp_label(ramp)}", simulator.deck(title, "\n".join(lines)))
    return {key: printed(log, f"result_{key}") for key in measures}


def release(ramp, start):
    # crossings of half VDD under 0.6 V are not the trip
    early = max(0.0, (0.6 - start) / TOP * ramp)
    return {"t_release": f"when v(reset_n)=v(half) rise=1 td={early:.6g}",
            "v_release": "find v(vdd) at=t_release"}


def whole_detector(simulator, ramp, temperature, static):
    """The trip of the whole detector on a ramp from 0, as the trip bench measures it."""
    body = "xdut vdd 0 reset_n vn vp rst out okepor_probe\ncload reset_n 0 1p\nbdelta delta 0 v=v(vp)-v(vn)"
    return transient(simulator, "whole", "okepor on a supply ramp", body, ramp, temperature, release(ramp, 0.0),
                     0.0, static)["v_release"]


def lag(simulator, ramp, temperature, static, offset):
    """The time by which the loaded taps reach the offset after their static curves do."""
    body = ("xdut vdd 0 reset_n vn vp rst out okepor_probe\nvhold rst vdd 0\ncload reset_n 0 1p\n"
            "bdelta delta 0 v=v(vp)-v(vn)")
    measures = {"t_static": f"when v(vdd)={static:.6f} rise=1",
                "t_cross": f"when v(delta)={offset:.6f} rise=1"}
    values = transient(simulator, "lag", "okepor taps on a supply ramp, hysteresis switch open", body, ramp,
                       temperature, measures, start_for(ramp), static)
    return values["t_cross"] - values["t_static"]


def comparator_delay(simulator, ramp, temperature, sweep, static):
    """RESET_N after taps that follow their static curves without lag cross the offset."""
    start = start_for(ramp)
    rise = (TOP - start) / TOP * ramp
    above = sweep.x >= start
    times = (sweep.x[above] - start) / (TOP - start) * rise

    def pwl(column):
        values = sweep.columns[column][above]
        return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in zip(times, values)) + ")"

    body = "\n".join(["xdut vdd 0 reset_n vn vp rst out okepor_probe", "cload reset_n 0 1p",
                      f"vforcen vn 0 {pwl('v(vn)')}", f"vforcep vp 0 {pwl('v(vp)')}",
                      "bdelta delta 0 v=v(vp)-v(vn)"])
    measures = {"t_static": f"when v(vdd)={static:.6f} rise=1"}
    measures.update(release(ramp, start))
    values = transient(simulator, "delay", "okepor comparator and output on static taps", body, ramp, temperature,
                       measures, start, static)
    return values["t_release"] - values["t_static"]


def mismatch_run(simulator, header, seed, supply, common):
    """The tap difference and the offset of one seeded draw, at the nominal trip."""
    simulator.folder.joinpath(f"header_{seed}.sp").write_text(mismatch_header(header, seed))
    body = "\n".join([
        f"vsup vdd 0 {supply:.6f}",
        "xtaps vdd 0 reset_t vn_t vp_t rst_t out_t okepor_probe", "vhold rst_t vdd 0", "cload_t reset_t 0 1p",
        f"vcommon common 0 {common:.6f}", "vdifference difference 0 0",
        "bvp vp_c 0 v=v(common)+v(difference)/2", "bvn vn_c 0 v=v(common)-v(difference)/2",
        "xcomp vdd 0 reset_c vn_c vp_c rst_c out_c okepor_probe", "cload_c reset_c 0 1p",
        ".control", f"option temp={MISMATCH_TEMPERATURE:g}", "set wr_singlescale", "set wr_vecnames",
        f"dc vdifference {-OFFSET_SPAN} {OFFSET_SPAN} {OFFSET_STEP}",
        f"wrdata mismatch_{seed}.dat v(rst_c) v(vdd) v(vn_t) v(vp_t)", ".endc"])
    simulator.run(f"mismatch_{seed}", simulator.deck(f"okepor mismatch draw {seed}", body, f"header_{seed}.sp"))
    sweep = model.read_sweep(simulator.folder / f"mismatch_{seed}.dat", ("v(rst_c)", "v(vdd)", "v(vn_t)", "v(vp_t)"))
    difference = float(sweep.columns["v(vp_t)"][0] - sweep.columns["v(vn_t)"][0])
    offset = model.comparator_offset(sweep.x, sweep.columns["v(rst_c)"], sweep.columns["v(vdd)"])
    return difference, offset


def noise(simulator, supply, corner_frequency):
    """rms noise referred to VDD, from 10 Hz up to the comparator's own corner frequency."""
    # KLU has no noise analysis with the kit's models, so this deck selects the sparse solver
    body = "\n".join([
        ".option sparse", f"vsup vdd 0 dc {supply:.6f} ac 1", "vhold rst vdd 0",
        "xdut vdd 0 reset_n vn vp rst out okepor_probe", "cload reset_n 0 1p",
        ".control", f"option temp={NOISE_TEMPERATURE:g}",
        f"noise v(out) vsup dec 10 {NOISE_LOW:g} {corner_frequency:.6g}",
        "setplot noise2", "echo result_noise = $&inoise_total", ".endc"])
    log = simulator.run("noise", simulator.deck("okepor noise referred to the supply", body))
    return printed(log, "result_noise")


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
    statics, slopes = {}, {}
    for temperature, sweep in sweeps.items():
        vn, vp = sweep.columns["v(vn)"], sweep.columns["v(vp)"]
        statics[temperature] = model.static_trip(sweep.x, vn, vp, offsets[temperature])
        slopes[temperature] = model.tap_slope(sweep.x, vn, vp, statics[temperature])
    crossing = model.quadratic(FIT_TEMPERATURES, [statics[t] for t in FIT_TEMPERATURES])
    static_drift = model.drift_mv(model.evaluate(crossing, float(t)) for t in range(-40, 106))
    if static_only:
        for temperature in FIT_TEMPERATURES:
            print(f"static trip at {temperature:g} C: {statics[temperature]:.5f} V, "
                  f"offset {offsets[temperature] * 1e3:.3f} mV")
        print(f"static_drift_mv = {static_drift:.3f}")
        return 0

    # dividers and comparator, on ramps
    delays, lags = {}, {}
    for ramp in RAMPS:
        for temperature in FIT_TEMPERATURES:
            delays[temperature, ramp] = comparator_delay(simulator, ramp, temperature, sweeps[temperature],
                                                         statics[temperature])
            lags[temperature, ramp] = lag(simulator, ramp, temperature, statics[temperature], offsets[temperature])

    # mismatch and noise at the nominal trip
    supply = statics[MISMATCH_TEMPERATURE]
    sweep = sweeps[MISMATCH_TEMPERATURE]
    common = model.tap_value(sweep.x, sweep.columns["v(vn)"], supply)
    draws = [mismatch_run(simulator, header, seed, supply, common) for seed in SEEDS]
    sigma_taps = model.spread(difference for difference, _ in draws)
    sigma_offset = model.spread(offset for _, offset in draws)
    # noise faster than the comparator's delay on the 1 ms ramp averages out
    corner_frequency = 1 / (2 * np.pi * delays[NOISE_TEMPERATURE, 1e-3])
    noise_trip = noise(simulator, statics[NOISE_TEMPERATURE], corner_frequency)

    trip = model.TripModel(
        crossing=crossing,
        lag=model.surface_fit(lags), delay=model.surface_fit(delays),
        slope=model.quadratic(FIT_TEMPERATURES, [slopes[t] for t in FIT_TEMPERATURES]),
        sigma_input=float(np.hypot(sigma_taps, sigma_offset)), noise=noise_trip)

    # the whole detector
    measured = {(temperature, ramp): whole_detector(simulator, ramp, temperature, trip.static(temperature))
                for ramp, temperatures in COMPARED.items() for temperature in temperatures}
    predicted = {key: trip.trip(*key) for key in measured}
    errors = {ramp: model.error_mv({t: predicted[t, ramp] for t in temperatures},
                                   {t: measured[t, ramp] for t in temperatures})
              for ramp, temperatures in COMPARED.items()}
    drift = model.drift_mv(trip.trip(float(t), 1e-3) for t in range(-40, 106))

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "fit_temperatures": FIT_TEMPERATURES,
        "offset_v": offsets, "static_v": statics, "slope": slopes,
        "delay_s": {f"{t:g} {ramp_label(r)}": value for (t, r), value in delays.items()},
        "lag_s": {f"{t:g} {ramp_label(r)}": value for (t, r), value in lags.items()},
        "whole_detector_v": {f"{t:g} {ramp_label(r)}": value for (t, r), value in measured.items()},
        "model_v": {f"{t:g} {ramp_label(r)}": value for (t, r), value in predicted.items()},
        "sigma_taps_v": sigma_taps, "sigma_offset_v": sigma_offset, "seeds": SEEDS,
        "mismatch_temperature": MISMATCH_TEMPERATURE, "noise_temperature": NOISE_TEMPERATURE,
        "noise_band_hz": (NOISE_LOW, corner_frequency), "model": trip.__dict__,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=str))

    for (temperature, ramp), value in measured.items():
        print(f"trip at {temperature:g} C on the {ramp_label(ramp)} ramp: model {predicted[temperature, ramp]:.5f} V, "
              f"whole detector {value:.5f} V")
    print(f"error_mv = {errors[1e-3]:.3f}")
    print(f"error_100us_mv = {errors[100e-6]:.3f}")
    print(f"error_10us_mv = {errors[10e-6]:.3f}")
    print(f"drift_mv = {drift:.3f}")
    print(f"static_drift_mv = {static_drift:.3f}")
    print(f"sigma_mv = {trip.sigma(MISMATCH_TEMPERATURE) * 1e3:.4f}")
    print(f"noise_uv = {trip.noise * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, model.ModelError, kit.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
