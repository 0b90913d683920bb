"""Trip sigma of the model beside that of the extracted transistors, at each corner and temperature, from the
spec folder of a signoff run."""

import argparse
import json
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build/signoff/okepor/spec"
CONFIDENCE = 0.95
SAMPLE = re.compile(r"^(?P<corner>.+)_temp_(?P<temperature>-?\d+(?:\.\d+)?)_sample_(?P<sample>\d+)$")
RISE = re.compile(r"(?m)^\s*rise_v\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"(?im)timestep too small|simulation\(s\) aborted|^\s*error\b")


class TableError(Exception):
    pass


# chi-square quantiles

def lower_gamma(a, x):
    """Regularized lower incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    if x < a + 1:
        term = total = 1.0 / a
        for n in range(1, 1000):
            term *= x / (a + n)
            total += term
            if abs(term) < abs(total) * 1e-15:
                break
        return total * math.exp(-x + a * math.log(x) - math.lgamma(a))
    # continued fraction of the upper function, Lentz's method
    tiny = 1e-300
    b = x + 1 - a
    c, d = 1 / tiny, 1 / b
    fraction = d
    for n in range(1, 1000):
        an = -n * (n - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        fraction *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return 1.0 - fraction * math.exp(-x + a * math.log(x) - math.lgamma(a))


def chi_square_quantile(probability, freedom):
    """x at which the chi-square distribution with the given degrees of freedom reaches probability."""
    if not 0 < probability < 1 or freedom < 1:
        raise TableError("a chi-square quantile needs 0 < p < 1 and one or more degrees of freedom")
    low, high = 0.0, freedom + 100 * math.sqrt(2 * freedom) + 100
    for _ in range(200):
        middle = (low + high) / 2
        if lower_gamma(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sampling_range(count, confidence=CONFIDENCE):
    """Factors on the true sigma between which the sigma of count samples falls at the given confidence."""
    if count < 2:
        raise TableError("a sigma needs two or more samples")
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (math.sqrt(chi_square_quantile(tail, freedom) / freedom),
            math.sqrt(chi_square_quantile(1 - tail, freedom) / freedom))


# runs

def rise_trip(log):
    text = log.read_text(errors="replace")
    if FAILED.search(text):
        raise TableError(f"{log}: the run failed")
    found = RISE.findall(text)
    if len(found) != 1:
        raise TableError(f"{log}: rise_v printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise TableError(f"{log}: rise_v is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{log}: rise_v is not finite")
    return value


def transistor_trips(folder):
    """{corner: {temperature: {sample: trip}}} from the trip bench's sample runs."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"no trip runs at {folder}")
    trips = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise TableError(f"{run}: no run.log")
        corner = trips.setdefault(match["corner"], {})
        corner.setdefault(float(match["temperature"]), {})[int(match["sample"])] = rise_trip(log)
    if not trips:
        raise TableError(f"no sample runs under {folder}")
    return trips


def model_record(path, corner):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no model record at {path}")
    try:
        record = json.loads(path.read_text())
        if record["corner"] != corner:
            raise TableError(f"{path}: corner is '{record['corner']}', expected '{corner}'")
        seeds = [int(seed) for seed in record["seeds"]]
        draws = {float(temperature): [float(value) for value in draw["trip_1ms_v"]]
                 for temperature, draw in record["draws"].items()}
        sigmas = {float(temperature): float(value) for temperature, value in record["sigma_v"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise TableError(f"{path}: not a model record with draws ({error!r})") from None
    if set(draws) != set(sigmas) or any(len(values) != len(seeds) for values in draws.values()):
        raise TableError(f"{path}: draws and sigmas do not match the seeds")
    return seeds, draws, sigmas


def rows(trip_folder, model_folder):
    table = []
    for corner, temperatures in transistor_trips(trip_folder).items():
        seeds, draws, sigmas = model_record(Path(model_folder, corner, "model.json"), corner)
        missing = sorted(set(draws) - set(temperatures))
        if missing:
            raise TableError(f"{corner}: no trip runs at {', '.join(f'{t:g} C' for t in missing)}")
        for temperature in sorted(draws):
            samples = temperatures[temperature]
            if sorted(samples) != sorted(seeds):
                raise TableError(f"{corner}, {temperature:g} C: trip samples {sorted(samples)} are not the model's "
                                 f"seeds {seeds}")
            measured = [samples[seed] for seed in seeds]
            differences = [model - transistor for model, transistor in zip(draws[temperature], measured)]
            table.append({"corner": corner, "temperature": temperature, "count": len(seeds),
                          "model": sigmas[temperature], "transistors": statistics.stdev(measured),
                          "mean": statistics.mean(differences), "spread": statistics.stdev(differences),
                          "worst": max(differences, key=abs)})
    return table


def text(table):
    lines = ["| Corner | Temperature (C) | Model sigma (mV) | Transistor sigma (mV) | Model over transistors "
             "| Samples | Seed by seed, model minus transistors: mean / sigma / worst (mV) |",
             "|---|---|---|---|---|---|---|"]
    for row in table:
        low, high = sampling_range(row["count"])
        model, transistors = row["model"] * 1e3, row["transistors"] * 1e3
        lines.append(f"| {row['corner']} | {row['temperature']:g} "
                     f"| {model:.3f} ({model / high:.2f} to {model / low:.2f}) "
                     f"| {transistors:.3f} ({transistors / high:.2f} to {transistors / low:.2f}) "
                     f"| {row['model'] / row['transistors']:.3f} | {row['count']} "
                     f"| {row['mean'] * 1e3:+.3f} / {row['spread'] * 1e3:.3f} / {row['worst'] * 1e3:+.3f} |")
    for count in sorted({row["count"] for row in table}):
        low, high = sampling_range(count)
        lines.append(f"\nThe sigma of {count} samples falls between {low:.3f} and {high:.3f} times the true sigma "
                     f"at {CONFIDENCE:.0%} (chi-square, {count - 1} degrees of freedom), so the bracketed ranges, "
                     f"the sigma over those factors, hold the true sigma at that confidence.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default=SPEC, help="spec folder of a signoff run (default: signoff run's)")
    parser.add_argument("--trip", help="folder of the trip bench's sample runs (default: SPEC/trip)")
    parser.add_argument("--model", help="folder of <corner>/model.json (default: SPEC/model)")
    arguments = parser.parse_args(argv)
    try:
        table = rows(arguments.trip or Path(arguments.spec, "trip"), arguments.model or Path(arguments.spec, "model"))
    except (TableError, OSError) as error:
        print(f"sigma table: {error}", file=sys.stderr)
        return 1
    print(text(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
