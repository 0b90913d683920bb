#!/usr/bin/env python3
"""Crossing of the okepor_ndiv and okepor_pdiv taps over corner and temperature."""

import argparse
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

import kit

FOLDER = kit.ROOT / "build" / "char" / "divider"
CORNERS = (kit.TYPICAL, kit.Corner("slow", "ss", "wcs", "wcs"), kit.Corner("fast", "ff", "bcs", "bcs"))
TEMPERATURES = (-40, 27, 105)
SUPPLY_TOP = 1.32
STEP = 0.001
CURRENT_SUPPLY = 1.2
SUFFIX = {"u": 1e-6, "n": 1e-9, "m": 1e-3}


def spice_value(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([unm]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read the SPICE value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def scale_lengths(text, prefix, factor):
    """Multiply l= on every instance whose name starts with prefix."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(prefix):
            line = re.sub(r"\bl=(\S+)", lambda match: f"l={spice_value(match.group(1)) * factor * 1e6:.6g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def rename(text, cell, name):
    return re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {name}", text, flags=re.M | re.I)


def ratio(text, share, rest):
    """Share of a gate divider's summed unit length that the strings named in share hold."""
    def total(prefixes):
        return sum(spice_value(match) for line in text.splitlines() if line.lower().startswith(prefixes)
                   for match in re.findall(r"\bl=(\S+)", line))
    return total(share) / (total(share) + total(rest))


def ratio_scale(k, scale):
    """Length factor on a string that multiplies its share k of the divider by scale."""
    return scale * (1 - k) / (1 - scale * k)


# deck

@dataclass(frozen=True)
class Variant:
    name: str
    text: str


def ndiv_variants(scales, swap=None):
    text = swap(kit.circuit("okepor_ndiv")) if swap else kit.circuit("okepor_ndiv")
    k_n = ratio(text, ("xr2_",), ("xr1_", "xrh_"))
    return [Variant(f"n{index}", rename(scale_lengths(text, "xr2_", ratio_scale(k_n, scale)),
                                        "okepor_ndiv", f"okepor_ndiv_n{index}"))
            for index, scale in enumerate(scales)]


def pdiv_variants(scales, swap=None):
    text = swap(kit.circuit("okepor_pdiv")) if swap else kit.circuit("okepor_pdiv")
    k_p = ratio(text, ("xr4_",), ("xr5_",))
    return [Variant(f"p{index}", rename(scale_lengths(text, "xr4_", ratio_scale(k_p, scale)),
                                        "okepor_pdiv", f"okepor_pdiv_p{index}"))
            for index, scale in enumerate(scales)]


def columns(ndivs, pdivs):
    names = []
    for variant in ndivs:
        name = variant.name
        # M1 is a stack of two devices, and the upper one saturates first
        names += [f"v(vn_{name})", f"v(vnlow_{name})", f"i(vsense_{name})", f"v(x{name}.g1)", f"v(x{name}.rh)",
                  f"v(x{name}.m1)", f"@n.x{name}.xm1a.nsg13_lv_nmos[vdss]", f"@n.x{name}.xm1a.nsg13_lv_nmos[ids]",
                  f"@n.x{name}low.xmh.nsg13_lv_pmos[gds]"]
    for variant in pdivs:
        name = variant.name
        names += [f"v(vp_{name})", f"i(vsense_{name})", f"v(x{name}.g2)"]
    return names


def sweep_deck(corner, ndivs, pdivs, temperatures):
    lines = [f"* divider taps against supply, {corner.name}", kit.header(corner).rstrip()]
    lines += [variant.text.rstrip() for variant in ndivs + pdivs]
    lines += ["vsupply vdd 0 0", ".option method=gear reltol=1e-4"]
    for variant in ndivs:
        name = variant.name
        # hyst tied high keeps MH off (reset asserted), tied low shorts RH
        lines += [f"vsense_{name} vdd supply_{name} 0",
                  f"x{name} supply_{name} 0 supply_{name} vn_{name} okepor_ndiv_{name}",
                  f"x{name}low vdd 0 0 vnlow_{name} okepor_ndiv_{name}"]
    for variant in pdivs:
        name = variant.name
        lines += [f"vsense_{name} vdd supply_{name} 0",
                  f"x{name} supply_{name} 0 vp_{name} okepor_pdiv_{name}"]
    saved = " ".join(columns(ndivs, pdivs))
    lines += [f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for temperature in temperatures:
        lines += [f"option temp={temperature}",
                  f"dc vsupply 0 {SUPPLY_TOP} {STEP}",
                  f"wrdata sweep{temperature:+d}.txt {saved}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


NDIV_COLUMNS = ("vn", "vnlow", "current", "g1", "rh", "m1", "vdsat", "id1", "mh_gds")
PDIV_COLUMNS = ("vp", "current", "g2")


def read_sweep(folder, ndivs, pdivs, temperatures):
    curves = {}
    for temperature in temperatures:
        path = folder / f"sweep{temperature:+d}.txt"
        names = path.read_text().split("\n", 1)[0].split()
        expected = columns(ndivs, pdivs)
        if names[1:] != expected:
            raise kit.SimulationError(f"{path} holds {names[1:]}, not {expected}")
        data = np.loadtxt(path, skiprows=1)
        supply, values = data[:, 0], data[:, 1:]
        column = iter(values.T)
        traces = {"supply": supply}
        for variant in ndivs:
            traces[variant.name] = {key: next(column) for key in NDIV_COLUMNS}
        for variant in pdivs:
            traces[variant.name] = {key: next(column) for key in PDIV_COLUMNS}
        curves[temperature] = traces
    return curves


# crossing

def crossings(supply, difference):
    """Supplies at which difference rises through zero, above 50 mV of supply."""
    found = []
    for index in np.where((difference[:-1] < 0) & (difference[1:] >= 0))[0]:
        if supply[index] > 0.05:
            fraction = -difference[index] / (difference[index + 1] - difference[index])
            found.append((index, fraction))
    return found


def at(trace, index, fraction):
    return trace[index] + fraction * (trace[index + 1] - trace[index])


def evaluate(traces, ndiv, pdiv):
    supply = traces["supply"]
    n, p = traces[ndiv], traces[pdiv]
    difference = p["vp"] - n["vn"]
    rising = crossings(supply, difference)
    if not rising:
        return None
    index, fraction = rising[0]
    trip = at(supply, index, fraction)
    slope = at(np.gradient(difference, supply), index, fraction)
    result = {
        "trip": trip,
        "count": len(rising),
        "tap": at(n["vn"], index, fraction),
        "slope": slope,
        "margin": at(n["vn"] - n["m1"] - n["vdsat"], index, fraction),
        "k_n": at(n["g1"] / np.maximum(supply, 1e-9), index, fraction),
        "k_p": at(1 - p["g2"] / np.maximum(supply, 1e-9), index, fraction),
        "ndiv_current": np.interp(CURRENT_SUPPLY, supply, n["current"]),
        "pdiv_current": np.interp(CURRENT_SUPPLY, supply, p["current"]),
    }
    falling = crossings(supply, p["vp"] - n["vnlow"])
    if falling:
        low_index, low_fraction = falling[0]
        result["hysteresis"] = trip - at(supply, low_index, low_fraction)
        # RH from the hyst-high copy at the same supply: gate current is the supply current less ID1
        gate_current = at(n["current"] - n["id1"], low_index, low_fraction)
        resistance = at(supply - n["rh"], low_index, low_fraction) / gate_current
        result["mh_share"] = 1 / at(n["mh_gds"], low_index, low_fraction) / resistance
    return result


def simulate(case, ndivs, pdivs, temperatures=TEMPERATURES, corners=CORNERS):
    def one(corner):
        folder = FOLDER / case / corner.name
        kit.run(sweep_deck(corner, ndivs, pdivs, temperatures), folder)
        return corner.name, read_sweep(folder, ndivs, pdivs, temperatures)

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, corners))


def results(curves, ndiv, pdiv):
    return {corner: {temperature: evaluate(traces, ndiv, pdiv) for temperature, traces in by_temperature.items()}
            for corner, by_temperature in curves.items()}


def drift(table):
    trips = [row["trip"] for row in table.values() if row]
    return (max(trips) - min(trips)) if len(trips) == len(table) else float("nan")


def print_detail(title, table):
    print(title)
    print(f"{'corner':<8} {'T C':>4} {'trip V':>8} {'tap V':>6} {'slope':>6} {'VDS-VDsat':>9} {'kN':>6} {'kP':>6} "
          f"{'hyst mV':>7} {'Ron/RH':>6}")
    for corner, rows in table.items():
        for temperature, row in rows.items():
            if row is None:
                print(f"{corner:<8} {temperature:>4}  no crossing")
                continue
            note = "" if row["count"] == 1 else f"  {row['count']} crossings"
            print(f"{corner:<8} {temperature:>4} {row['trip']:8.4f} {row['tap']:6.3f} {row['slope']:6.2f} "
                  f"{row['margin'] * 1e3:7.0f}mV {row['k_n']:6.4f} {row['k_p']:6.4f} "
                  f"{row.get('hysteresis', float('nan')) * 1e3:7.1f} {row.get('mh_share', float('nan')):6.3f}{note}")
    print("drift: " + ", ".join(f"{corner} {drift(rows) * 1e3:.1f} mV" for corner, rows in table.items()))
    typical = table["typical"][27]
    if typical:
        print(f"current at {CURRENT_SUPPLY} V, typical, 27 C: ndiv {typical['ndiv_current'] * 1e6:.3f} uA, "
              f"pdiv {typical['pdiv_current'] * 1e6:.3f} uA")


def print_summary(rows):
    print(f"{'kN x':>6} {'kP x':>6} {'kN':>6} {'kP':>6} {'trip V':>7} {'tap V':>6} {'centre V':>8} "
          f"{'drift typ':>9} {'slow':>5} {'fast':>5} {'slope':>10} {'hyst mV':>11}")
    for (scale_n, scale_p), table in rows:
        typical = table["typical"][27]
        if typical is None or any(row is None for rows in table.values() for row in rows.values()):
            print(f"{scale_n:6.3f} {scale_p:6.3f}  no crossing at some corner")
            continue
        means = {corner: np.mean([row["trip"] for row in rows.values()]) for corner, rows in table.items()}
        slopes = [row["slope"] for rows in table.values() for row in rows.values()]
        steps = [row.get("hysteresis", float("nan")) * 1e3 for rows in table.values() for row in rows.values()]
        print(f"{scale_n:6.3f} {scale_p:6.3f} {typical['k_n']:6.4f} {typical['k_p']:6.4f} {typical['trip']:7.4f} "
              f"{typical['tap']:6.3f} {(means['slow'] + means['fast']) / 2:8.4f} "
              f"{drift(table['typical']) * 1e3:7.1f}mV {drift(table['slow']) * 1e3:5.1f} {drift(table['fast']) * 1e3:5.1f} "
              f"{min(slopes):4.2f}..{max(slopes):4.2f} {min(steps):5.1f}..{max(steps):4.1f}")


def sweep(args):
    ndivs, pdivs = ndiv_variants(args.kn), pdiv_variants(args.kp)
    curves = simulate("sweep", ndivs, pdivs, args.temperatures)
    pairs = list(itertools.product(range(len(ndivs)), range(len(pdivs))))
    tables = [((args.kn[i], args.kp[j]), results(curves, ndivs[i].name, pdivs[j].name)) for i, j in pairs]
    print("hyst tied high; slope is d(vp - vn)/dVDD; VDS - VDsat is that of the upper device of M1, from its PSP operating point vdss; "
          "hyst is the trip step with hyst tied low; Ron/RH is MH at that lower trip")
    if len(tables) == 1:
        print_detail("as netlisted", tables[0][1])
    else:
        print_summary(tables)


# rppd loads against rhigh loads

def rhigh_length_for(rppd_line_text):
    """rhigh length at w=0.5u that matches one rppd unit at typical, 27 C."""
    lines = ["* load unit match", kit.header(kit.TYPICAL).rstrip(),
             f"xload top 0 0 {rppd_line_text}", "vload top 0 1"]
    for index, length in enumerate((20, 40)):
        lines += [f"xh{index} top{index} 0 0 rhigh w=0.5u l={length}u", f"vh{index} top{index} 0 1"]
    lines += [".control", "op", "let load = -1/i(vload)", "let short = -1/i(vh0)", "let long = -1/i(vh1)",
              "print load short long", ".endc", ".end", ""]
    found = kit.figures(kit.run("\n".join(lines), FOLDER / "loads" / "match"))
    per_metre = (found["long"] - found["short"]) / 20e-6
    return 40e-6 + (found["load"] - found["long"]) / per_metre


def load_swap(prefixes):
    cache = {}

    def swap(text):
        lines = []
        for line in text.splitlines():
            match = re.match(r"(\S+\s+\S+\s+\S+\s+\S+)\s+rppd\s+(w=\S+\s+l=\S+)(.*)$", line)
            if match and line.lower().startswith(prefixes):
                geometry = match.group(2)
                if geometry not in cache:
                    cache[geometry] = rhigh_length_for(f"rppd {geometry}")
                line = f"{match.group(1)} rhigh w=0.5u l={cache[geometry] * 1e6:.4g}u{match.group(3)}"
            lines.append(line)
        return "\n".join(lines) + "\n"
    return swap


def loads(args):
    print("R3 and R6 as rppd (netlisted) and as rhigh of equal resistance at typical, 27 C; hyst tied high")
    print(f"{'loads':<6} {'corner':<8} " + " ".join(f"{f'{t} C':>8}" for t in TEMPERATURES) + f" {'drift mV':>9}")
    for name, swap in (("rppd", None), ("rhigh", load_swap(("xr3_", "xr6_")))):
        ndivs, pdivs = ndiv_variants([1.0], swap), pdiv_variants([1.0], swap)
        curves = simulate(f"loads_{name}", ndivs, pdivs)
        table = results(curves, ndivs[0].name, pdivs[0].name)
        for corner, rows in table.items():
            trips = " ".join(f"{row['trip']:8.4f}" if row else f"{'none':>8}" for row in rows.values())
            print(f"{name:<6} {corner:<8} {trips} {drift(rows) * 1e3:9.1f}")


def scales(text):
    return [float(value) for value in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    sweep_mode = modes.add_parser("sweep", help="taps at the crossing, hyst tied high, at three corners")
    sweep_mode.add_argument("--kn", type=scales, default=[1.0], help="factors on kN, such as 0.99,1,1.01")
    sweep_mode.add_argument("--kp", type=scales, default=[1.0], help="factors on kP")
    sweep_mode.add_argument("--temperatures", type=lambda text: tuple(int(value) for value in text.split(",")),
                            default=TEMPERATURES, help="such as --temperatures=-40,0,27,70,105")
    modes.add_parser("loads", help="rppd against rhigh loads for R3 and R6")
    args = parser.parse_args(argv)
    if args.mode == "sweep":
        sweep(args)
    else:
        loads(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
