#!/usr/bin/env python3
"""sg13_lv threshold, mobility and resistor figures that design/size.py reads."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import kit
import resistors
import size

OUTPUT = size.DEVICES
FOLDER = kit.ROOT / "build" / "char" / "devices"
TEMPERATURES = (-40.0, 27.0, 105.0)
TABLE_LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 5.0, 10.0)
TABLE_WIDTH = 1.0
STEP = 0.001

# drain bias of each device at the crossing of the taps
DRAIN_BIAS = {"nmos": 0.3, "pmos": 0.6}
CELLS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def sized_geometry():
    targets = size.read_toml(size.TARGETS)
    source = str(size.TARGETS)

    def um(path):
        return size.quantity(targets, path, "length", source, "positive") * 1e6

    def stack(path):
        count = size.plain_number(targets, path, source, "positive")
        if count != int(count):
            raise SystemExit(f"devices.py: {path} must be a whole number of devices, got {count:g}")
        return int(count)

    return {
        "nmos": (um("ndiv.m1_width"), um("ndiv.m1_length"), stack("ndiv.m1_stack")),
        "pmos": (um("pdiv.m2_width"), um("pdiv.m2_length"), stack("pdiv.m2_stack")),
        "rhigh": (um("units.rhigh_width"), um("units.rhigh_length")),
        "rppd": (um("units.rppd_width"), um("units.rppd_length")),
        "t0": size.quantity(targets, "target.reference_temperature", "temperature", source) - size.KELVIN,
    }


def transistor_deck(polarity, geometries, corner=kit.TYPICAL):
    """Every geometry on one gate and one drain, swept at the three temperatures.

    A geometry of (width, length, stack) is that many devices of length/stack in
    series with one gate, the device xm{index} on top at the drain."""
    cell = CELLS[polarity]
    sign = 1 if polarity == "nmos" else -1
    lines = [f"* {polarity} transfer curves", kit.header(corner).rstrip()]
    for index, (width, length, stack) in enumerate(geometries):
        nodes = ["drain"] + [f"s{index}_{part}" for part in range(1, stack)] + ["0"]
        names = [f"xm{index}"] + [f"xm{index}_{part}" for part in range(1, stack)]
        for name, top, bottom in zip(names, nodes, nodes[1:]):
            lines.append(f"{name} {top} gate {bottom} 0 {cell} w={width:g}u l={length / stack:g}u")
    lines += [f"vgate gate 0 0", f"vdrain drain 0 {sign * DRAIN_BIAS[polarity]:g}"]
    currents = " ".join(f"@n.xm{index}.n{cell}[ids]" for index in range(len(geometries)))
    lines += [f".save {currents}", ".control"]
    for temperature in TEMPERATURES:
        lines += [f"option temp={temperature:g}",
                  f"dc vgate 0 {sign * 1.2:g} {sign * STEP:g}",
                  f"wrdata curves{temperature:+.0f}.txt {currents}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_curves(folder, count):
    curves = {}
    for temperature in TEMPERATURES:
        data = np.loadtxt(folder / f"curves{temperature:+.0f}.txt")
        drive = np.abs(data[:, 0])
        curves[temperature] = (drive, [np.abs(data[:, 2 * index + 1]) for index in range(count)])
    return curves


def extrapolated_threshold(drive, current):
    """Threshold and beta by linear extrapolation of sqrt(ID) at its steepest point."""
    root = np.sqrt(current)
    slope = np.gradient(root, drive)
    peak = int(np.argmax(slope))
    return drive[peak] - root[peak] / slope[peak], 2 * slope[peak] ** 2


def flat_point(drive, cold, hot, weight_cold=1.0, weight_hot=1.0):
    """Gate drive at which weight·ID is equal at the two temperatures (above 0.1 V)."""
    difference = weight_cold * cold - weight_hot * hot
    for index in np.where(np.diff(np.sign(difference)) != 0)[0]:
        if drive[index] > 0.1:
            fraction = difference[index] / (difference[index] - difference[index + 1])
            return drive[index] + fraction * (drive[index + 1] - drive[index])
    raise kit.SimulationError("the transfer curves at -40 and 105 C do not cross")


def characterise(polarity, curves, index, width, length, stack, load, t0):
    kelvin = np.array(TEMPERATURES) + size.KELVIN
    thresholds, betas = [], []
    for temperature in TEMPERATURES:
        drive, currents = curves[temperature]
        threshold, beta = extrapolated_threshold(drive, currents[index])
        thresholds.append(threshold)
        betas.append(beta)
    magnitude_tc = np.polyfit(kelvin, thresholds, 1)[0]
    drive = curves[t0][0]
    cold, hot = curves[TEMPERATURES[0]][1][index], curves[TEMPERATURES[-1]][1][index]
    sign = 1 if polarity == "nmos" else -1
    return {
        "width": width,
        "length": length,
        "stack": stack,
        "threshold": sign * thresholds[TEMPERATURES.index(t0)],
        "threshold_tc": sign * magnitude_tc,
        "mobility_exponent": np.polyfit(np.log(kelvin), np.log(betas), 1)[0],
        "transconductance": betas[TEMPERATURES.index(t0)] * length / width,
        "ztc_gate": flat_point(drive, cold, hot),
        "flat_gate": flat_point(drive, cold, hot, load[TEMPERATURES[0]], load[TEMPERATURES[-1]]),
    }


def resistor_figures(geometry, t0):
    figures = {}
    for name in ("rhigh", "rppd"):
        width, length = geometry[name]
        values = []
        for temperature in TEMPERATURES:
            corner = kit.Corner(f"{name}_{temperature:+.0f}", temp=temperature)
            ohms, _ = resistors.measure(name, corner, FOLDER / "resistors" / corner.name, f"w={width:g}u l={length:g}u")
            values.append(ohms)
        offsets = np.array(TEMPERATURES) - t0
        reference = values[TEMPERATURES.index(t0)]
        tc2, tc1, _ = np.polyfit(offsets, np.array(values) / reference, 2)
        figures[name] = {
            "width": geometry[name][0],
            "length": geometry[name][1],
            "unit_resistance": reference,
            "tc1": tc1,
            "tc2": tc2,
            "relative": dict(zip(TEMPERATURES, np.array(values) / reference)),
        }
    return figures


def toml_text(t0, transistors, resistance):
    lines = ["# generated by design/devices.py from tt transfer curves and typical resistors; do not edit",
             f'reference_temperature = "{t0:g} C"', ""]
    for polarity in ("nmos", "pmos"):
        figure = transistors[polarity]
        lines += [
            f"[{polarity}]",
            f'width = "{figure["width"]:g} um"',
            f'length = "{figure["length"]:g} um"',
            f'stack = {figure["stack"]}',
            f'drain_bias = "{DRAIN_BIAS[polarity]:g} V"',
            f'threshold = "{figure["threshold"]:.4f} V"',
            f'threshold_tc = "{figure["threshold_tc"] * 1e3:+.4f} mV/K"',
            f'mobility_exponent = {figure["mobility_exponent"]:.4f}',
            f'transconductance = "{figure["transconductance"] * 1e6:.2f} uA/V2"',
            f'ztc_gate = "{figure["ztc_gate"]:.4f} V"',
            f'flat_gate_rppd = "{figure["flat_gate"]:.4f} V"',
            "",
        ]
    for name in ("rhigh", "rppd"):
        figure = resistance[name]
        lines += [
            f"[{name}]",
            f'width = "{figure["width"]:g} um"',
            f'length = "{figure["length"]:g} um"',
            f'unit_resistance = "{figure["unit_resistance"] / 1e3:.3f} kohm"',
            f'tc1 = "{figure["tc1"] * 1e6:+.1f} ppm/K"',
            f'tc2 = "{figure["tc2"] * 1e6:+.3f} ppm/K2"',
            "",
        ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    geometry = sized_geometry()
    t0 = geometry["t0"]
    if t0 not in TEMPERATURES:
        raise SystemExit(f"devices.py: the reference temperature {t0:g} C is not one of {TEMPERATURES}")
    resistance = resistor_figures(geometry, t0)

    # sized device last, after the length table
    def sweep(polarity):
        geometries = [(TABLE_WIDTH, length, 1) for length in TABLE_LENGTHS] + [geometry[polarity]]
        folder = FOLDER / polarity
        kit.run(transistor_deck(polarity, geometries), folder)
        return polarity, geometries, read_curves(folder, len(geometries))

    with ThreadPoolExecutor(2) as pool:
        sweeps = list(pool.map(sweep, ("nmos", "pmos")))

    load = resistance["rppd"]["relative"]
    transistors = {}
    print(f"sg13_lv at tt, fits at {', '.join(f'{t:g}' for t in TEMPERATURES)} C, reference {t0:g} C")
    print(f"{'device':<6} {'W/L um':>18} {'VT V':>8} {'aVT mV/K':>9} {'a_mu':>6} {'uCox uA/V2':>10} "
          f"{'ZTC V':>7} {'flat V':>7}")
    for polarity, geometries, curves in sweeps:
        for index, (width, length, stack) in enumerate(geometries):
            figure = characterise(polarity, curves, index, width, length, stack, load, t0)
            sized = index == len(geometries) - 1
            if sized:
                transistors[polarity] = figure
            shape = f"{width:g}/{length:g}" + (f" ({stack}x{length / stack:g})" if stack > 1 else "")
            print(f"{polarity:<6} {shape:>18} {figure['threshold']:8.4f} "
                  f"{figure['threshold_tc'] * 1e3:9.3f} {figure['mobility_exponent']:6.2f} "
                  f"{figure['transconductance'] * 1e6:10.1f} {figure['ztc_gate']:7.4f} {figure['flat_gate']:7.4f}"
                  + ("  sized" if sized else ""))
    print("ZTC: gate drive where ID is equal at -40 and 105 C; flat: the same for ID times the rppd load")
    print()
    for name in ("rhigh", "rppd"):
        figure = resistance[name]
        print(f"{name:<6} {figure['width']:g}/{figure['length']:g} um unit {figure['unit_resistance'] / 1e3:.3f} kohm, "
              f"TC1 {figure['tc1'] * 1e6:+.1f} ppm/K, TC2 {figure['tc2'] * 1e6:+.3f} ppm/K2")

    args.output.write_text(toml_text(t0, transistors, resistance))
    print(f"\nwrote {args.output.relative_to(kit.ROOT) if args.output.is_relative_to(kit.ROOT) else args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
