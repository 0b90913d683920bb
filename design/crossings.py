#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of process, resistor corner and temperature."""

import math
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import divider
import kit
import schmitt

FOLDER = kit.ROOT / "build/char/crossings"
LIMITS = kit.ROOT / "signoff/okepor.limits.toml"
BENCHES = kit.ROOT / "signoff/include/okepor_benches.toml"

PAIRINGS = (("ss", "typ"), ("ss", "wcs"), ("ss", "bcs"), ("ff", "typ"), ("ff", "wcs"), ("ff", "bcs"),
            ("tt", "wcs"), ("tt", "bcs"), ("sf", "typ"), ("fs", "typ"))
TEMPERATURES = (-40, 27, 105)
SCHMITT_SUPPLIES = (0.6, 0.9, 1.08)
ROWS = ("rise_trip", "drift", "comparator_startup")
WORKERS = 2
TIMEOUT = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEANING = {"rise_v": "no release"}


class MeasureError(ValueError):
    pass


# inputs

def limits(text):
    """{row: (min, max)} of the locked rows that the crossings feed."""
    rows = {row.get("name"): row for row in tomllib.loads(text).get("spec", [])}
    bounds = {}
    for name in ROWS:
        if name not in rows:
            raise ValueError(f"the limits hold no row {name}")
        low, high = rows[name].get("min"), rows[name].get("max")
        given = [value for value in (low, high) if value is not None]
        if not given or not all(isinstance(value, (int, float)) for value in given):
            raise ValueError(f"row {name} has no numeric min or max")
        bounds[name] = (low, high)
    return bounds


def spice_options(text):
    options = tomllib.loads(text).get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise ValueError("the bench configuration has no [spice] options")
    return options


def bench_deck(name, corner, options, folder="benches"):
    """A deck of benches/ (or another folder) with the corner's model sections and the options that signoff adds."""
    title, body = (kit.ROOT / folder / f"{name}.sp").read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+\.\./", f".include {kit.ROOT}/", body)
    return f"{title}\n{kit.header(corner)}.option {options}\n{body}"


# measures

def measured(text, names):
    """Each named measure as the run printed it; a measure printed never or twice fails."""
    values = {}
    for name in names:
        pattern = rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s+(?:at|from|to)\s*=\s*{NUMBER})*\s*$"
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise MeasureError(f"measure {name} " + ("failed" if not found else f"printed {len(found)} times"))
        values[name] = float(found[0])
    return values


def failure(text):
    """The cause of a stop as the log names it, or None."""
    timestep = re.search(r"(?i)timestep too small", text)
    if timestep:
        tail = text[timestep.start():timestep.start() + 400].split("\n", 1)[0]
        message = "timestep too small"
        moment = re.search(rf"time = ({NUMBER})", tail)
        if moment:
            message += f" at {float(moment[1]) * 1e6:.2f} us"
        where = re.search(r'trouble with (?:node "([^"]+)"|(\S+-instance \S+))', tail)
        if where:
            message += f", node {where[1]}" if where[1] else f", {where[2]}"
        return message
    measure = re.search(r"(?im)^\s*error:\s*measure\s+(\w+)", text)
    if measure:
        name = measure[1].lower()
        return f"{MEANING[name]} (measure {name} failed)" if name in MEANING else f"measure {name} failed"
    past = re.search(r"ran past (\d+) s", text)
    if past:
        return f"ran past {past[1]} s"
    error = re.search(r"(?im)^\s*error\b:?\s*(\S.*?)\s*$", text)
    if error:
        return error[1]
    return None


def stopped(folder, error):
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    return failure(f"{text}\n{error}") or str(error).split("\n", 1)[0] or "ngspice stopped without a message"


def drift(trips, temperatures=TEMPERATURES):
    """Highest minus lowest trip over temperature, in mV; every temperature needs its trip."""
    missing = [temperature for temperature in temperatures if trips.get(temperature) is None]
    if missing:
        raise MeasureError("no trip at " + ", ".join(f"{temperature} C" for temperature in missing))
    values = [trips[temperature] for temperature in temperatures]
    return (max(values) - min(values)) * 1e3


def verdict(row, value, bounds, unit):
    """None when the value meets the row, else what it misses."""
    low, high = bounds
    said = f"misses {row}: {value:.4g}" + (f" {unit}" if unit else "")
    if not math.isfinite(value):
        return said
    if low is not None and value < low:
        return f"{said} under {low:g}"
    if high is not None and value > high:
        return f"{said} over {high:g}"
    return None


def extremes(entries):
    """The lowest and the highest of (value, place) pairs."""
    if not entries:
        raise ValueError("no figure to compare")
    if not all(math.isfinite(value) for value, _ in entries):
        raise ValueError("a figure is not a number")
    return min(entries, key=lambda entry: entry[0]), max(entries, key=lambda entry: entry[0])


# runs

@dataclass(frozen=True)
class Job:
    block: str
    process: str
    res: str
    temperature: int | None = None
    supply: float | None = None

    @property
    def corner(self):
        temperature = 27.0 if self.temperature is None else float(self.temperature)
        return kit.Corner(f"{self.process} {self.res}", self.process, self.res, self.res, temperature)

    @property
    def folder(self):
        name = f"{self.process}_{self.res}"
        if self.temperature is not None:
            name += f"_{self.temperature:+d}C"
        if self.supply is not None:
            name += f"_{self.supply:.2f}V".replace(".", "p")
        return FOLDER / self.block / name


def run_dividers(job, options):
    ndivs, pdivs = divider.ndiv_variants([1.0]), divider.pdiv_variants([1.0])
    kit.run(divider.sweep_deck(job.corner, ndivs, pdivs, TEMPERATURES), job.folder, TIMEOUT)
    curves = divider.read_sweep(job.folder, ndivs, pdivs, TEMPERATURES)
    return {temperature: divider.evaluate(curves[temperature], ndivs[0].name, pdivs[0].name)
            for temperature in TEMPERATURES}


def run_comparator(job, options):
    # the comparator block alone, on its schematic
    return measured(kit.run(bench_deck("comparator", job.corner, options, "design"), job.folder, TIMEOUT), ["swing"])


def run_schmitt(job, options):
    return schmitt.measures(kit.run(schmitt.deck(job.corner, job.supply), job.folder, TIMEOUT))


def run_trip(job, options):
    return measured(kit.run(bench_deck("trip", job.corner, options), job.folder, TIMEOUT), ["rise_v"])


RUNS = {"dividers": run_dividers, "comparator": run_comparator, "schmitt": run_schmitt, "detector": run_trip}


def attempt(job, options):
    """(figures, None) for a run that finished and measured, else (None, why it did not)."""
    shutil.rmtree(job.folder, ignore_errors=True)
    try:
        return RUNS[job.block](job, options), None
    except kit.SimulationError as error:
        return None, stopped(job.folder, error)
    except (MeasureError, OSError, ValueError) as error:
        return None, str(error).split("\n", 1)[0]


def jobs():
    found = []
    for process, res in PAIRINGS:
        found.append(Job("dividers", process, res))
        for temperature in TEMPERATURES:
            found.append(Job("comparator", process, res, temperature))
            found += [Job("schmitt", process, res, temperature, supply) for supply in SCHMITT_SUPPLIES]
            found.append(Job("detector", process, res, temperature))
    return found


# table

@dataclass
class Line:
    block: str
    process: str
    res: str
    temperature: str
    supply: str
    figures: str = "-"
    verdict: str = "ok"
    notes: list = field(default_factory=list)
    values: dict = field(default_factory=dict)

    @property
    def place(self):
        place = f"{self.process} {self.res} {self.temperature} C"
        return f"{place} {self.supply} V" if self.block == "schmitt" else place

    @property
    def said(self):
        return f"{self.verdict} ({'; '.join(self.notes)})" if self.notes else self.verdict


def settle(line, misses, error=None):
    if error:
        line.figures, line.values, line.verdict = "-", {}, f"failed: {error}"
    else:
        misses = [miss for miss in misses if miss]
        line.verdict = "; ".join(misses) if misses else "ok"
    return line


def drift_line(block, process, res, supply, trips, error, bounds):
    line = Line(block, process, res, f"{TEMPERATURES[0]}..{TEMPERATURES[-1]}", supply)
    if error:
        return settle(line, [], error)
    try:
        value = drift(trips)
    except MeasureError as problem:
        return settle(line, [], str(problem))
    line.figures, line.values = f"drift {value:.1f} mV", {"drift": value}
    return settle(line, [verdict("drift", value, bounds["drift"], "mV")])


def divider_lines(process, res, result, error, bounds):
    lines, trips = [], {}
    for temperature in TEMPERATURES:
        line = Line("dividers", process, res, str(temperature), "sweep")
        row = None if error else result[temperature]
        if error or row is None:
            lines.append(settle(line, [], error) if error else settle(line, ["stops: the taps never cross"]))
            continue
        trips[temperature] = row["trip"]
        line.figures = (f"crossing {row['trip']:.4f} V, slope {row['slope']:.2f}, "
                        f"VDS-VDsat {row['margin'] * 1e3:.0f} mV")
        line.values = {"crossing": row["trip"]}
        misses = [verdict("rise_trip", row["trip"], bounds["rise_trip"], "V")]
        if row["count"] != 1:
            misses.append(f"stops: the taps cross {row['count']} times")
        if row["margin"] < 0:
            line.notes.append("M1 out of saturation")
        lines.append(settle(line, misses))
    lines.append(drift_line("dividers", process, res, "sweep", trips, error, bounds))
    return lines


def comparator_line(process, res, temperature, result, error, bounds):
    line = Line("comparator", process, res, str(temperature), "0.75")
    if error:
        return settle(line, [], error)
    line.figures, line.values = f"swing {result['swing']:.3f}", {"swing": result["swing"]}
    return settle(line, [verdict("comparator_startup", result["swing"], bounds["comparator_startup"], "")])


def schmitt_line(process, res, temperature, supply, result, error):
    line = Line("schmitt", process, res, str(temperature), f"{supply:.2f}")
    if error:
        return settle(line, [], error)
    row, failures = schmitt.judge(kit.Corner(line.place, process, res, res, temperature), supply, result)
    if row is None:
        return settle(line, [], "; ".join(failures))
    line.figures = (f"VIH {row['vih']:.3f}, VIL {row['vil']:.3f} V, "
                    f"RESET_N {result['out_low_in']:.3f} / {result['out_high_in']:.3f} V")
    if supply == schmitt.EDGE_SUPPLY:
        line.figures += f", edges {row['rise']:.0f} / {row['fall']:.0f} ns"
    line.values = {"vih share": row["vih"] / supply, "vil share": row["vil"] / supply}
    return settle(line, [f"misses {failure}" for failure in failures])


def trip_lines(process, res, results, bounds):
    """Lines of the trip bench from {temperature: (figures, error)}."""
    lines, trips = [], {}
    for temperature in TEMPERATURES:
        result, error = results[temperature]
        line = Line("detector", process, res, str(temperature), "ramp")
        if error:
            lines.append(settle(line, [], error))
            continue
        trips[temperature] = result["rise_v"]
        line.figures, line.values = f"trip {result['rise_v']:.4f} V", {"trip": result["rise_v"]}
        lines.append(settle(line, [verdict("rise_trip", result["rise_v"], bounds["rise_trip"], "V")]))
    lines.append(drift_line("detector", process, res, "ramp", trips, None, bounds))
    return lines


def assemble(results, bounds):
    lines = {"dividers": [], "comparator": [], "schmitt": [], "detector": []}
    for process, res in PAIRINGS:
        lines["dividers"] += divider_lines(process, res, *results[Job("dividers", process, res)], bounds)
        trips = {}
        for temperature in TEMPERATURES:
            lines["comparator"].append(comparator_line(process, res, temperature,
                                                       *results[Job("comparator", process, res, temperature)],
                                                       bounds))
            for supply in SCHMITT_SUPPLIES:
                lines["schmitt"].append(schmitt_line(process, res, temperature, supply,
                                                     *results[Job("schmitt", process, res, temperature, supply)]))
            trips[temperature] = results[Job("detector", process, res, temperature)]
        lines["detector"] += trip_lines(process, res, trips, bounds)
    return [line for block in lines.values() for line in block]


HEADER = ("block", "process", "res", "T (C)", "VDD (V)", "figures", "verdict")


def table(lines):
    rows = [HEADER] + [(line.block, line.process, line.res, line.temperature, line.supply, line.figures,
                        line.said) for line in lines]
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADER) - 1)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[-1]
                     for row in rows)


def summary(lines):
    found = []
    for block, name, unit in (("dividers", "crossing", "V"), ("dividers", "drift", "mV"), ("comparator", "swing", ""),
                              ("schmitt", "vih share", "VDD"), ("schmitt", "vil share", "VDD"),
                              ("detector", "trip", "V"), ("detector", "drift", "mV")):
        entries = [(line.values[name], line.place) for line in lines if line.block == block and name in line.values]
        if not entries:
            found.append(f"{block} {name}: no run measured it")
            continue
        try:
            (low, low_place), (high, high_place) = extremes(entries)
        except ValueError as error:
            found.append(f"{block} {name}: {error}")
            continue
        unit = f" {unit}" if unit else ""
        found.append(f"{block} {name}: {low:.4g}{unit} ({low_place}) to {high:.4g}{unit} ({high_place})")
    return "\n".join(found)


def main():
    bounds = limits(LIMITS.read_text())
    options = spice_options(BENCHES.read_text())
    todo = jobs()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(todo, pool.map(lambda job: attempt(job, options), todo)))

    lines = assemble(results, bounds)
    text = f"{table(lines)}\n\n{summary(lines)}\n"
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "table.txt").write_text(text)
    print(text, end="")
    missed = [line for line in lines if line.verdict != "ok"]
    print(f"{len(missed)} of {len(lines)} lines miss a row or failed; runs in {FOLDER.relative_to(kit.ROOT)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
