#!/usr/bin/env python3
"""Regeneration time of the Schmitt trigger on the extracted core or the schematic, and the longest transient step it
allows."""

import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import kit

NETLISTS = {"extracted": kit.ROOT / "build/extracted/okepor.spice", "schematic": kit.ROOT / "circuits/okepor.spice"}
NETLIST = NETLISTS["extracted"]
FOLDER = kit.ROOT / "build/char/steps"

CORNERS = (kit.TYPICAL, kit.SLOW, kit.FAST, kit.SLOW_RLOW, kit.FAST_RHIGH)
TEMPERATURES = (-40.0, 105.0)
OPTIONS = "method=gear reltol=1e-4 klu"
WORKERS = 3
TIMEOUT = 3600

# ngspice defaults: iteration limit at a time point (itl4) and truncation factor (trtol)
ITERATIONS = 10
TRTOL = 7.0
RELTOL = 1e-4

# the 1 ms ramp up and back of the hyst bench, and the 100 us ramp of the release bench,
# each with a step far below the regeneration time
RAMPS = {
    "1 ms": ("pwl(0 0 1m 1.32 1.1m 1.32 2.1m 0)", 1.7e-3, 10e-9),
    "100 us": ("pwl(0 0 100u 1.32)", 100e-6, 1e-9),
}
NODES = ("vdd", "xdut.rst")
WINDOW_START = 0.6
FALL_START = 1.1e-3
DEPARTURE = (1e-3, 0.1)
SPAN = 10e-9

# the Schmitt trigger's narrowest devices, for the weak-inversion slope
SLOPE_DEVICES = {"nmos": "sg13_lv_nmos w=0.3u l=10u", "pmos": "sg13_lv_pmos w=0.5u l=6u"}


def deck(corner, temperature, ramp):
    source, stop, step = RAMPS[ramp]
    saved = " ".join(f"v({node})" for node in NODES)
    return f"""okepor {NETLIST.parent.name} netlist, {corner.name}, {temperature:g} C, {ramp} ramp
{kit.header(dataclasses.replace(corner, temp=temperature))}.option {OPTIONS}
.include {NETLIST}

vsrc src 0 {source}
rsupply src vdd 10
xdut vdd 0 reset_n por bod_n okepor
cload reset_n 0 1p
cpor por 0 1p
cbod bod_n 0 1p

* weak-inversion slope of the Schmitt trigger's devices at 0.5 V of drain bias
vdn dn 0 0.5
vgn gn 0 0
xslopen dn gn 0 0 {SLOPE_DEVICES['nmos']}
vdp dp 0 -0.5
vgp gp 0 0
xslopep dp gp 0 0 {SLOPE_DEVICES['pmos']}

.save {saved} i(vdn) i(vdp)
.control
dc vgn 0 0.4 2m
wrdata slope_nmos.dat -i(vdn)
dc vgp 0 -0.4 -2m
wrdata slope_pmos.dat i(vdp)
tran {step:g} {stop:g} 0 {step:g}
wrdata nodes.dat {saved}
.endc
.end
"""


def slope(path):
    """Smallest gate swing per e-fold of drain current (n*UT) in a weak-inversion sweep."""
    data = np.loadtxt(path)
    gate, current = np.abs(data[:, 0]), np.abs(data[:, 1])
    keep = current > 0
    swing = np.diff(gate[keep]) / np.diff(np.log(current[keep]))
    swing = swing[np.isfinite(swing) & (swing > 0)]
    if swing.size == 0:
        raise ValueError(f"{path.name}: no rising current in the sweep")
    return float(swing.min())


def growth_time(time, departure):
    """Shortest e-folding time of a growing departure, over spans of at least SPAN."""
    low, high = DEPARTURE
    end = int(np.argmax(departure > high))
    below = np.nonzero(departure[:end] <= low)[0]
    if departure[end] <= high or below.size == 0:
        raise ValueError("the departure never grows from 0.1 % to 10 % of VDD")
    start = int(below[-1]) + 1
    times, logs = time[start:end + 1], np.log(departure[start:end + 1])
    fastest, later = 0.0, 0
    for first in range(len(times)):
        while later < len(times) and times[later] - times[first] < SPAN:
            later += 1
        if later == len(times):
            break
        fastest = max(fastest, (logs[later] - logs[first]) / (times[later] - times[first]))
    if fastest <= 0:
        raise ValueError("the departure never grows")
    return 1 / fastest


def regenerations(path, ramp):
    """{event: (regeneration time, VDD)} of rst leaving its rail at the release and the assertion."""
    data = np.loadtxt(path)
    time, vdd, rst = data[:, 0], data[:, 1], data[:, 3]
    found = {}
    after = time >= time[int(np.argmax(vdd >= WINDOW_START))]
    if not vdd.max() >= WINDOW_START:
        raise ValueError("VDD never reaches 0.6 V")
    release = np.where(after, (vdd - rst) / np.maximum(vdd, WINDOW_START), 0.0)
    tau = growth_time(time, release)
    found["release"] = (tau, float(vdd[int(np.argmax(release > DEPARTURE[1]))]))
    if ramp == "1 ms":
        assertion = np.where(time >= FALL_START, rst / np.maximum(vdd, WINDOW_START), 0.0)
        tau = growth_time(time, assertion)
        found["assertion"] = (tau, float(vdd[int(np.argmax(assertion > DEPARTURE[1]))]))
    return found


def bound(tau, swing, vdd):
    """Longest step that lets truncation control catch the regeneration before Newton must follow it."""
    newton = swing * math.log(1 + ITERATIONS)
    resolved = TRTOL * RELTOL * vdd
    return tau * math.log(newton / resolved)


def characterise(case):
    corner, temperature, ramp = case
    folder = FOLDER / f"{corner.name}_{temperature:+.0f}C_{ramp.replace(' ', '')}"
    try:
        kit.run(deck(corner, temperature, ramp), folder, TIMEOUT)
        swing = min(slope(folder / "slope_nmos.dat"), slope(folder / "slope_pmos.dat"))
        return case, swing, regenerations(folder / "nodes.dat", ramp), None
    except (kit.SimulationError, OSError, ValueError) as error:
        return case, None, None, str(error).splitlines()[0]


def main(arguments=()):
    global NETLIST, FOLDER
    view = arguments[0] if arguments else "extracted"
    if view not in NETLISTS:
        print(f"unknown view {view}; give one of {', '.join(NETLISTS)}", file=sys.stderr)
        return 1
    NETLIST = NETLISTS[view]
    FOLDER = kit.ROOT / "build/char/steps" / view
    if not NETLIST.exists():
        print(f"no {NETLIST.relative_to(kit.ROOT)}: run make layout, then signoff extract "
              "signoff/okepor_layout.toml okepor", file=sys.stderr)
        return 1
    cases = [(corner, temperature, ramp) for ramp in RAMPS for corner in CORNERS for temperature in TEMPERATURES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(characterise, cases))

    failed = [f"{corner.name} {temperature:g} C {ramp}: {error}"
              for (corner, temperature, ramp), _, _, error in results if error]
    for line in failed:
        print(f"FAIL {line}")
    if failed:
        return 1

    print(f"{'ramp':7} {'corner':11} {'T (C)':>6} {'event':10} {'VDD (V)':>8} {'nUT (mV)':>9} "
          f"{'tau (ns)':>9} {'bound (ns)':>11}")
    shortest = {}
    for (corner, temperature, ramp), swing, found, _ in results:
        for event, (tau, vdd) in found.items():
            limit = bound(tau, swing, vdd)
            shortest[ramp] = min(shortest.get(ramp, math.inf), limit)
            print(f"{ramp:7} {corner.name:11} {temperature:6.0f} {event:10} {vdd:8.3f} {swing * 1e3:9.1f} "
                  f"{tau * 1e9:9.1f} {limit * 1e9:11.1f}")
    for ramp, limit in shortest.items():
        print(f"longest step on the {ramp} ramp: {limit * 1e9:.0f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
