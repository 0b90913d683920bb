#!/usr/bin/env python3
"""Brown-out crossing of the okepor_pdiv and okepor_bdiv taps over corner and temperature."""

import argparse
import dataclasses
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

import divider
import kit

FOLDER = kit.ROOT / "build" / "char" / "bdiv"
CORNERS = divider.CORNERS
CROSSED = (kit.Corner("slow_rlow", "ss", "bcs", "bcs"), kit.Corner("fast_rhigh", "ff", "wcs", "wcs"))
TEMPERATURES = divider.TEMPERATURES
WORKERS = 3


def gate_ratio(text, hysteresis_off=True):
    """M3's gate divider ratio, with RB in the string (hyst high) or shorted by MB (hyst low)."""
    upper = ("xrb_", "xr8_") if hysteresis_off else ("xr8_",)
    return divider.ratio(text, ("xr9_",), upper)


@dataclass(frozen=True)
class Scale:
    gate: float = 1.0
    load: float = 1.0
    hysteresis: float = 1.0
    width: float = 1.0


def scale_widths(text, prefix, factor):
    """Multiply w= on every instance whose name starts with prefix."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(prefix):
            line = re.sub(r"\bw=(\S+)", lambda match: f"w={divider.spice_value(match.group(1)) * factor * 1e6:.6g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def bdiv_text(text, scale):
    """okepor_bdiv with its gate ratio, R7, RB and M3's width multiplied by the factors of scale."""
    text = scale_widths(text, "xm3", scale.width)
    text = divider.scale_lengths(text, "xrb_", scale.hysteresis)
    text = divider.scale_lengths(text, "xr9_", divider.ratio_scale(gate_ratio(text), scale.gate))
    return divider.scale_lengths(text, "xr7_", scale.load)


def bdiv_variants(scales, text=None):
    text = text or kit.circuit("okepor_bdiv")
    return [divider.Variant(f"b{index}", divider.rename(bdiv_text(text, scale), "okepor_bdiv", f"okepor_bdiv_b{index}"))
            for index, scale in enumerate(scales)]


# deck

BDIV_COLUMNS = ("vb", "vblow", "current", "g3", "m3", "vdsat")


def columns(bdivs):
    names = ["v(vp)", "v(vn)"]
    for variant in bdivs:
        name = variant.name
        # M3 is a stack, and its upper device leaves saturation first
        names += [f"v(vb_{name})", f"v(vblow_{name})", f"i(vsense_{name})", f"v(x{name}.g3)",
                  f"v(x{name}.m3)", f"@n.x{name}.xm3a.nsg13_lv_nmos[vdss]"]
    return names


def sweep_deck(corner, bdivs, temperatures):
    ndiv = divider.rename(kit.circuit("okepor_ndiv"), "okepor_ndiv", "okepor_ndiv_n0")
    pdiv = divider.rename(kit.circuit("okepor_pdiv"), "okepor_pdiv", "okepor_pdiv_p0")
    lines = [f"* brown-out divider taps against supply, {corner.name}", kit.header(corner).rstrip(),
             ndiv.rstrip(), pdiv.rstrip()]
    lines += [variant.text.rstrip() for variant in bdivs]
    lines += ["vsupply vdd 0 0", ".option method=gear reltol=1e-4",
              "xn0 vdd 0 vdd vn okepor_ndiv_n0", "xp0 vdd 0 vp okepor_pdiv_p0"]
    for variant in bdivs:
        name = variant.name
        # hyst tied high keeps MB off (brown-out asserted), tied low shorts RB
        lines += [f"vsense_{name} vdd supply_{name} 0",
                  f"x{name} supply_{name} 0 supply_{name} vb_{name} okepor_bdiv_{name}",
                  f"x{name}low vdd 0 0 vblow_{name} okepor_bdiv_{name}"]
    saved = " ".join(columns(bdivs))
    lines += [f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for temperature in temperatures:
        lines += [f"option temp={temperature}",
                  f"dc vsupply 0 {divider.SUPPLY_TOP} {divider.STEP}",
                  f"wrdata sweep{temperature:+d}.txt {saved}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(folder, bdivs, temperatures):
    curves = {}
    for temperature in temperatures:
        path = folder / f"sweep{temperature:+d}.txt"
        names = path.read_text().split("\n", 1)[0].split()
        expected = columns(bdivs)
        if names[1:] != expected:
            raise kit.SimulationError(f"{path} holds {names[1:]}, not {expected}")
        data = np.loadtxt(path, skiprows=1)
        column = iter(data[:, 1:].T)
        traces = {"supply": data[:, 0], "vp": next(column), "vn": next(column)}
        for variant in bdivs:
            traces[variant.name] = {key: next(column) for key in BDIV_COLUMNS}
        curves[temperature] = traces
    return curves


# crossing

def evaluate(traces, name):
    """Rising and falling brown-out crossings of one variant, and its bias at the rising one."""
    supply, vp = traces["supply"], traces["vp"]
    b = traces[name]
    rising = divider.crossings(supply, vp - b["vb"])
    falling = divider.crossings(supply, vp - b["vblow"])
    trips = divider.crossings(supply, vp - traces["vn"])
    if not rising or not falling or not trips:
        return None
    index, fraction = rising[0]
    low_index, low_fraction = falling[0]
    trip = divider.at(supply, *trips[0])
    result = {
        "trip": divider.at(supply, index, fraction),
        "fall": divider.at(supply, low_index, low_fraction),
        "count": len(rising),
        "vb": divider.at(b["vb"], index, fraction),
        "slope": divider.at(np.gradient(vp - b["vb"], supply), index, fraction),
        "margin": divider.at(b["vb"] - b["m3"] - b["vdsat"], index, fraction),
        "k_3": divider.at(b["g3"] / np.maximum(supply, 1e-9), index, fraction),
        "reset_trip": trip,
        "current": np.interp(divider.CURRENT_SUPPLY, supply, b["current"]),
    }
    result["hysteresis"] = result["trip"] - result["fall"]
    result["reset_margin"] = result["fall"] - trip
    return result


def simulate(case, bdivs, temperatures=TEMPERATURES, corners=CORNERS):
    def one(corner):
        folder = FOLDER / case / corner.name
        kit.run(sweep_deck(corner, bdivs, temperatures), folder)
        return corner.name, read_sweep(folder, bdivs, temperatures)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, corners))


def results(curves, name):
    return {corner: {temperature: evaluate(traces, name) for temperature, traces in by_temperature.items()}
            for corner, by_temperature in curves.items()}


def print_detail(title, table):
    print(title)
    print(f"{'corner':<10} {'T C':>4} {'rise V':>7} {'fall V':>7} {'hyst mV':>7} {'trip V':>7} {'margin mV':>9} "
          f"{'slope':>6} {'vb V':>6} {'VDS-VDsat':>9} {'k3':>6} {'I uA':>6}")
    for corner, rows in table.items():
        for temperature, row in rows.items():
            if row is None:
                print(f"{corner:<10} {temperature:>4}  no crossing")
                continue
            note = "" if row["count"] == 1 else f"  {row['count']} crossings"
            print(f"{corner:<10} {temperature:>4} {row['trip']:7.4f} {row['fall']:7.4f} {row['hysteresis'] * 1e3:7.1f} "
                  f"{row['reset_trip']:7.4f} {row['reset_margin'] * 1e3:9.1f} {row['slope']:6.2f} {row['vb']:6.3f} "
                  f"{row['margin'] * 1e3:7.0f}mV {row['k_3']:6.4f} {row['current'] * 1e6:6.3f}{note}")
    print("drift: " + ", ".join(f"{corner} {divider.drift(rows) * 1e3:.1f} mV" for corner, rows in table.items()))


def tilt(rows):
    """Rising crossing at the hottest less that at the coldest temperature."""
    ordered = [rows[temperature] for temperature in sorted(rows)]
    return ordered[-1]["trip"] - ordered[0]["trip"]


def print_summary(rows):
    print(f"{'gate x':>6} {'R7 x':>6} {'RB x':>6} {'W x':>6} {'k3':>6} {'rise V':>7} {'hyst mV':>7} {'I uA':>6} "
          f"{'tilt typ':>8} {'slow':>6} {'fast':>6} {'drift typ':>9} {'slow':>5} {'fast':>5} {'slope':>10} {'margin mV':>9}")
    for scale, table in rows:
        head = f"{scale.gate:6.3f} {scale.load:6.3f} {scale.hysteresis:6.3f} {scale.width:6.3f}"
        if any(row is None for rows in table.values() for row in rows.values()):
            print(f"{head}  no crossing at some corner")
            continue
        typical = table["typical"][27]
        slopes = [row["slope"] for rows in table.values() for row in rows.values()]
        margins = [row["reset_margin"] * 1e3 for rows in table.values() for row in rows.values()]
        print(f"{head} {typical['k_3']:6.4f} {typical['trip']:7.4f} {typical['hysteresis'] * 1e3:7.1f} "
              f"{typical['current'] * 1e6:6.3f} "
              + " ".join(f"{tilt(table[corner]) * 1e3:+6.1f}" for corner in ("typical", "slow", "fast")) + "  "
              + " ".join(f"{divider.drift(table[corner]) * 1e3:5.1f}" for corner in ("typical", "slow", "fast"))
              + f"   {min(slopes):4.2f}..{max(slopes):4.2f} {min(margins):9.1f}")


def sweep(args):
    scales = [Scale(*factors) for factors in itertools.product(args.gate, args.load, args.rb, args.width)]
    corners = list(CORNERS) + (list(CROSSED) if args.crossed else [])
    bdivs = bdiv_variants(scales)
    curves = simulate("sweep", bdivs, args.temperatures, corners)
    tables = [(scale, results(curves, variant.name)) for scale, variant in zip(scales, bdivs)]
    print("rise with hyst high, fall with hyst low; trip is the reset divider's crossing and margin the fall less it; "
          "slope is d(vp - vb)/dVDD; VDS - VDsat is that of M3's upper device; I is okepor_bdiv's at "
          f"{divider.CURRENT_SUPPLY} V")
    if len(tables) == 1:
        print_detail("as netlisted", tables[0][1])
    else:
        print_summary(tables)


# whole macro on a ramp

RATE = 1.32e3
RAMP_TOP = 1.16
RAMP_FLOOR = 0.6
MEASURES = ("rise", "fall", "brise", "bfall")
HOLD_SUPPLY = 1.2
HOLD = 1e-3
# the benches' step and options: without chgtol the solver stops at vdd as
# the brown-out Schmitt trigger regenerates, its fold nodes holding under a femtocoulomb
MAX_STEP = 80e-9
OPTIONS = "method=gear reltol=1e-4 klu chgtol=1e-17 pivrel=0.1"
FAST_RATE = 6e3


def ramp_deck(corner, temperature, seed=None, rate=RATE, top=RAMP_TOP):
    """okepor on a ramp up to top and back down at the same rate, with mismatch when seed is given."""
    corner = dataclasses.replace(corner, temp=temperature)
    start = RAMP_FLOOR / FAST_RATE
    peak = start + (top - RAMP_FLOOR) / rate
    stop = peak + (top - RAMP_FLOOR) / rate
    mismatch = seed is not None
    lines = [f"okepor brown-out ramp, {corner.name}, {temperature} C" + (f", seed {seed}" if mismatch else ""),
             kit.header(corner, mismatch).rstrip(),
             f".include {kit.ROOT / 'circuits' / 'okepor.spice'}",
             f"vsource source 0 pwl(0 0 {start:.6g} {RAMP_FLOOR} {peak:.6g} {top} {stop:.6g} {RAMP_FLOOR})",
             "rsupply source vdd 10", "cdecouple vdd 0 100p",
             "xdut vdd 0 reset_n por bod_n okepor",
             "cload1 reset_n 0 1p", "cload2 por 0 1p", "cload3 bod_n 0 1p",
             "bhalf half 0 v=v(vdd)/2",
             ".save v(vdd) v(reset_n) v(bod_n) v(half)",
             f".option {OPTIONS}" + (f" seed={seed}" if mismatch else ""),
             ".control"]
    # each measure starts from -1, so that a failed one is seen
    lines += [f"let {name} = -1" for name in MEASURES]
    lines += [f"tran {MAX_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}",
              f"meas tran rise find v(vdd) when v(reset_n)=v(half) rise=1 td={start:.6g}",
              f"meas tran fall find v(vdd) when v(reset_n)=v(half) fall=1 td={peak:.6g}",
              f"meas tran brise find v(vdd) when v(bod_n)=v(half) rise=1 td={start:.6g}",
              f"meas tran bfall find v(vdd) when v(bod_n)=v(half) fall=1 td={peak:.6g}",
              "print " + " ".join(MEASURES), ".endc", ".end", ""]
    return "\n".join(lines)


def current_deck(corner, temperature):
    """okepor held at HOLD_SUPPLY after a ramp, for its idle current."""
    corner = dataclasses.replace(corner, temp=temperature)
    peak = HOLD_SUPPLY / RATE
    stop = peak + HOLD
    return "\n".join([
        f"okepor idle current, {corner.name}, {temperature} C", kit.header(corner).rstrip(),
        f".include {kit.ROOT / 'circuits' / 'okepor.spice'}",
        f"vsource source 0 pwl(0 0 {peak:.6g} {HOLD_SUPPLY})",
        "rsupply source vdd 10", "cdecouple vdd 0 100p",
        "xdut vdd 0 reset_n por bod_n okepor",
        "cload1 reset_n 0 1p", "cload2 por 0 1p", "cload3 bod_n 0 1p",
        ".save v(vdd) v(reset_n) v(bod_n) i(vsource)",
        f".option {OPTIONS}",
        ".control", "let idd = -1", "let vreset = -1", "let vbod = -1",
        f"tran 80n {stop:.6g} 0 80n",
        f"meas tran idd avg i(vsource) from={stop - HOLD / 2:.6g} to={stop:.6g}",
        f"meas tran vreset find v(reset_n) at={stop:.6g}",
        f"meas tran vbod find v(bod_n) at={stop:.6g}",
        "print idd vreset vbod", ".endc", ".end", ""])


def measured(text, names):
    """Figures of a run; a missing or failed measure (still -1) raises."""
    found = kit.figures(text)
    missing = [name for name in names if found.get(name, -1) == -1]
    if missing:
        raise kit.SimulationError(f"measures failed: {', '.join(missing)}")
    return {name: found[name] for name in names}


def statistics(values):
    values = np.asarray(values)
    sigma = values.std(ddof=1) if len(values) > 1 else 0.0
    return values.mean(), sigma


def ramp_job(job):
    corner, temperature, seed, rate = job
    folder = FOLDER / "ramp" / f"{corner.name}_{temperature:+d}_{rate:g}" / (f"seed{seed}" if seed else "nominal")
    found = measured(kit.run(ramp_deck(corner, temperature, seed, rate), folder), MEASURES)
    found["hysteresis"] = found["brise"] - found["bfall"]
    found["margin"] = found["bfall"] - found["rise"]
    return corner.name, temperature, seed, found


def ramp(args):
    corners = [corner for corner in list(CORNERS) + list(CROSSED) if corner.name in args.corners]
    seeds = list(range(1, args.seeds + 1)) or [None]
    jobs = [(corner, temperature, seed, args.rate) for corner in corners for temperature in args.temperatures
            for seed in seeds]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(ramp_job, jobs))
    print(f"ramp {args.rate:g} V/s up to {RAMP_TOP} V and down; brise and bfall are VDD at bod_n's edges, "
          "rise is RESET_N's release, margin is bfall less rise")
    print(f"{'corner':<10} {'T C':>4} {'runs':>4} {'rise V':>7} {'brise V':>8} {'sigma mV':>8} {'+3 sigma':>8} "
          f"{'bfall V':>8} {'hyst mV':>7} {'margin mV':>9} {'sigma mV':>8} {'-3 sigma':>8}")
    for corner in corners:
        for temperature in args.temperatures:
            rows = [found for name, at, _, found in runs if name == corner.name and at == temperature]
            brise, brise_sigma = statistics([row["brise"] for row in rows])
            margin, margin_sigma = statistics([row["margin"] for row in rows])
            print(f"{corner.name:<10} {temperature:>4} {len(rows):>4} {np.mean([row['rise'] for row in rows]):7.4f} "
                  f"{brise:8.4f} {brise_sigma * 1e3:8.2f} {brise + 3 * brise_sigma:8.4f} "
                  f"{np.mean([row['bfall'] for row in rows]):8.4f} "
                  f"{np.mean([row['hysteresis'] for row in rows]) * 1e3:7.1f} {margin * 1e3:9.1f} "
                  f"{margin_sigma * 1e3:8.2f} {(margin - 3 * margin_sigma) * 1e3:8.1f}")


def current(args):
    corner = kit.TYPICAL
    found = measured(kit.run(current_deck(corner, 27), FOLDER / "current"), ("idd", "vreset", "vbod"))
    print(f"okepor at {HOLD_SUPPLY} V, typical, 27 C, mean over the last {HOLD / 2 * 1e3:g} ms of the hold: "
          f"idd = {-found['idd'] * 1e6:.3f} uA, reset_n {found['vreset']:.3f} V, bod_n {found['vbod']:.3f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    sweep_mode = modes.add_parser("sweep", help="DC sweep of the brown-out crossing at three corners")
    sweep_mode.add_argument("--gate", type=divider.scales, default=[1.0], help="factors on M3's gate ratio, such as 0.99,1")
    sweep_mode.add_argument("--load", type=divider.scales, default=[1.0], help="factors on R7")
    sweep_mode.add_argument("--rb", type=divider.scales, default=[1.0], help="factors on RB")
    sweep_mode.add_argument("--width", type=divider.scales, default=[1.0], help="factors on M3's width")
    sweep_mode.add_argument("--crossed", action="store_true", help="add the slow_rlow and fast_rhigh corners")
    sweep_mode.add_argument("--temperatures", type=temperatures, default=TEMPERATURES,
                            help="such as --temperatures=-40,0,27,70,105")
    ramp_mode = modes.add_parser("ramp", help="whole okepor on a ramp up and down, nominal or with mismatch")
    ramp_mode.add_argument("--corners", type=lambda text: text.split(","), default=["typical"])
    ramp_mode.add_argument("--temperatures", type=temperatures, default=(27,))
    ramp_mode.add_argument("--seeds", type=int, default=0, help="mismatch samples, seeds 1 to N; 0 for nominal")
    ramp_mode.add_argument("--rate", type=float, default=RATE, help="ramp rate in V/s")
    modes.add_parser("current", help="whole okepor's idle current at 1.2 V, typical, 27 C")
    args = parser.parse_args(argv)
    {"sweep": sweep, "ramp": ramp, "current": current}[args.mode](args)
    return 0


def temperatures(text):
    return tuple(int(value) for value in text.split(","))


if __name__ == "__main__":
    sys.exit(main())
