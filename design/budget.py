#!/usr/bin/env python3
"""Trip shift at the crossings of transistor and resistor corners, term by term."""

import argparse
import re
import sys
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import devices
import divider
import kit

FOLDER = kit.ROOT / "build" / "char" / "budget"
CROSSINGS = (kit.SLOW_RLOW, kit.FAST_RHIGH)
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 105)
# candidate key devices as (w, l, devices) in um, the netlisted stacks first
CANDIDATES = {
    "nmos": ((0.5, 17.5, 2), (1, 35, 4), (2, 70, 8), (5, 80, 8), (0.15, 5, 5), (0.5, 5, 10), (0.15, 1.3, 10)),
    "pmos": ((0.7, 15, 2), (1.4, 30, 4), (5, 80, 8), (0.15, 4, 4), (1, 10, 10), (0.15, 1.3, 10)),
}
TRIP = 0.9
TERMS = ("rppd sheet", "NMOS current factor", "PMOS current factor", "NMOS threshold", "PMOS threshold")


# corner libraries

def library_section(text, section):
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text)
    if not match:
        raise kit.SimulationError(f"the kit's corner library has no section {section}")
    return match.group(1)


def library_parameter(text, section, name):
    body = library_section(text, section)
    match = re.search(rf"(?im)^\s*\.param\s+{re.escape(name)}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", body)
    if not match:
        raise kit.SimulationError(f"section {section} of the kit's corner library sets no {name}")
    return float(match.group(1))


def sheets():
    text = (Path(kit.pdk_root()) / kit.MODELS / "cornerRES.lib").read_text()
    return {res: library_parameter(text, f"res_{res}", "rsh_rppd") for res in ("typ", "bcs", "wcs")}


def oxide_factors():
    text = (Path(kit.pdk_root()) / kit.MODELS / "cornerMOSlv.lib").read_text()
    return {(polarity, process): library_parameter(text, f"mos_{process}", f"sg13g2_lv_{polarity}_toxo")
            for polarity in ("nmos", "pmos") for process in PROCESSES}


def rppd_tc():
    """rppd at -40, 27 and 105 C relative to 27 C, as design/devices.toml records it."""
    table = devices.size.read_toml(devices.size.DEVICES)
    tc1 = devices.size.quantity(table, "rppd.tc1", "temperature coefficient", str(devices.size.DEVICES))
    tc2 = float(table["rppd"]["tc2"].split()[0]) * 1e-6
    return [1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2 for t in (-40, 27, 105)]


# key devices

def key_devices(geometry):
    """Threshold magnitude and current factor of the M1 and M2 stacks at each process and temperature."""
    def one(job):
        polarity, process = job
        folder = FOLDER / "devices" / f"{polarity}_{process}"
        corner = kit.Corner(process, process)
        kit.run(devices.transistor_deck(polarity, [geometry[polarity]], corner), folder)
        curves = devices.read_curves(folder, 1)
        fits = {}
        for temperature in TEMPERATURES:
            drive, currents = curves[float(temperature)]
            fits[temperature] = devices.extrapolated_threshold(drive, currents[0])
        return job, fits

    jobs = [(polarity, process) for polarity in ("nmos", "pmos") for process in PROCESSES]
    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, jobs))


def candidates(rppd_relative):
    """Flat gate at tt and corner threshold shifts of each candidate stack at 27 C."""
    def one(job):
        polarity, process = job
        folder = FOLDER / "candidates" / f"{polarity}_{process}"
        geometries = [(w, l, count) for w, l, count in CANDIDATES[polarity]]
        kit.run(devices.transistor_deck(polarity, geometries, kit.Corner(process, process)), folder)
        return job, devices.read_curves(folder, len(geometries))

    jobs = [(polarity, process) for polarity in ("nmos", "pmos") for process in PROCESSES]
    with ThreadPoolExecutor(2) as pool:
        curves = dict(pool.map(one, jobs))
    rows = []
    for polarity in ("nmos", "pmos"):
        for index, (w, l, count) in enumerate(CANDIDATES[polarity]):
            threshold = {process: devices.extrapolated_threshold(curves[polarity, process][27.0][0],
                                                                 curves[polarity, process][27.0][1][index])[0]
                         for process in PROCESSES}
            drive, typical = curves[polarity, "tt"][27.0][0], curves[polarity, "tt"]
            flat = devices.flat_point(drive, typical[-40.0][1][index], typical[105.0][1][index],
                                      rppd_relative[-40.0], rppd_relative[105.0])
            current = np.interp(flat, drive, typical[27.0][1][index])
            rows.append({"polarity": polarity, "geometry": (w, l, count), "threshold": threshold["tt"],
                         "flat": flat, "per_square": current * l / w,
                         "ss": threshold["ss"] - threshold["tt"], "ff": threshold["ff"] - threshold["tt"]})
    return rows


def print_candidates(rows):
    print(f"\ncandidate stacks at 27 C; weight is the corner threshold shift times {TRIP} V over the flat gate")
    print(f"{'device':<6} {'W/L um (devices)':>18} {'VT V':>6} {'flat V':>6} {'uA/sq':>6} {'dVT ss mV':>9} "
          f"{'dVT ff mV':>9} {'weight ss mV':>12} {'weight ff mV':>12}")
    for row in rows:
        w, l, count = row["geometry"]
        print(f"{row['polarity']:<6} {f'{w:g}/{l:g} ({count})':>18} {row['threshold']:6.3f} {row['flat']:6.3f} "
              f"{row['per_square'] * 1e6:6.2f} {row['ss'] * 1e3:9.1f} {row['ff'] * 1e3:9.1f} "
              f"{row['ss'] * TRIP / row['flat'] * 1e3:12.1f} {row['ff'] * TRIP / row['flat'] * 1e3:12.1f}")


# dividers at the crossing

def operating_points():
    ndivs, pdivs = divider.ndiv_variants([1.0]), divider.pdiv_variants([1.0])
    corners = (kit.TYPICAL,) + CROSSINGS
    curves = divider.simulate("budget", ndivs, pdivs, TEMPERATURES, corners)
    points = {}
    for corner in corners:
        for temperature in TEMPERATURES:
            traces = curves[corner.name][temperature]
            supply, n, p = traces["supply"], traces[ndivs[0].name], traces[pdivs[0].name]
            found = divider.crossings(supply, p["vp"] - n["vn"])
            if not found:
                raise kit.SimulationError(f"the taps do not cross at {corner.name}, {temperature} C")
            index, fraction = found[0]
            row = divider.evaluate(traces, ndivs[0].name, pdivs[0].name)
            row["a"] = 1 - divider.at(np.gradient(n["vn"], supply), index, fraction)
            row["b"] = divider.at(np.gradient(p["vp"], supply), index, fraction)
            points[corner.name, temperature] = row
    return points


# terms

def terms(point, sheet_shift, beta_n, beta_p, threshold_n, threshold_p):
    """First-order trip shift in volts, each term over the local slope."""
    trip, tap, slope = point["trip"], point["tap"], point["slope"]
    return {
        "rppd sheet": -trip * sheet_shift / slope,
        "NMOS current factor": -(trip - tap) * beta_n / slope,
        "PMOS current factor": -tap * beta_p / slope,
        "NMOS threshold": point["a"] / point["k_n"] * threshold_n / slope,
        "PMOS threshold": point["b"] / point["k_p"] * threshold_p / slope,
    }


def budget(points, fits, rppd):
    table = {}
    for corner in CROSSINGS:
        for temperature in TEMPERATURES:
            typical, fit = {}, {}
            for polarity in ("nmos", "pmos"):
                threshold, beta = fits[polarity, "tt"][temperature]
                shifted_threshold, shifted_beta = fits[polarity, corner.process][temperature]
                fit[polarity] = (shifted_threshold - threshold, shifted_beta / beta - 1)
            point = points[corner.name, temperature]
            found = terms(point, rppd[corner.res] / rppd["typ"] - 1, fit["nmos"][1], fit["pmos"][1],
                          fit["nmos"][0], fit["pmos"][0])
            typical = points["typical", temperature]
            table[corner.name, temperature] = {
                "terms": found,
                "sum": sum(found.values()),
                "divider shift": point["trip"] - typical["trip"],
                "fits": fit,
                "point": point,
            }
    return table


def print_budget(table, rppd, oxide):
    print("rppd sheet (ohm/sq), the kit's corner library: " + ", ".join(f"{res} {value:g}" for res, value in rppd.items()))
    print("oxide thickness factor toxo: " + ", ".join(f"{polarity} {process} {value:g}"
                                                      for (polarity, process), value in oxide.items()))
    print()
    print(f"{'corner':<11} {'T C':>4} {'dVTn mV':>8} {'dbn %':>6} {'dVTp mV':>8} {'dbp %':>6} {'trip V':>7} "
          f"{'tap V':>6} {'a':>5} {'b':>5} {'kN':>6} {'kP':>6} {'S':>5}")
    for (corner, temperature), row in table.items():
        point, fit = row["point"], row["fits"]
        print(f"{corner:<11} {temperature:>4.0f} {fit['nmos'][0] * 1e3:8.1f} {fit['nmos'][1] * 100:6.1f} "
              f"{fit['pmos'][0] * 1e3:8.1f} {fit['pmos'][1] * 100:6.1f} {point['trip']:7.4f} {point['tap']:6.3f} "
              f"{point['a']:5.2f} {point['b']:5.2f} {point['k_n']:6.4f} {point['k_p']:6.4f} {point['slope']:5.2f}")
    print()
    heads = [f"{corner} {temperature:.0f}" for corner, temperature in table]
    print(f"{'term (mV)':<22} " + " ".join(f"{head:>15}" for head in heads))
    for name in TERMS:
        print(f"{name:<22} " + " ".join(f"{row['terms'][name] * 1e3:15.1f}" for row in table.values()))
    print(f"{'sum':<22} " + " ".join(f"{row['sum'] * 1e3:15.1f}" for row in table.values()))
    print(f"{'divider sweep shift':<22} " + " ".join(f"{row['divider shift'] * 1e3:15.1f}" for row in table.values()))
    print("shifts against typical at the same temperature; thresholds are magnitudes; terms use the corner's own "
          "slope S, tap and gains a, b")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    geometry = devices.sized_geometry()
    rppd, oxide = sheets(), oxide_factors()
    fits = key_devices(geometry)
    points = operating_points()
    print_budget(budget(points, fits, rppd), rppd, oxide)
    relative = {temperature: value for temperature, value in zip((-40.0, 27.0, 105.0), rppd_tc())}
    print_candidates(candidates(relative))
    return 0


if __name__ == "__main__":
    sys.exit(main())
