#!/usr/bin/env python3
"""Wiring capacitance between swinging nets and high-impedance taps in an extracted netlist."""

import argparse
import re
import sys
from collections import Counter

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)

# node count of each element kind; subcircuit calls end in their cell name
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}


class NetlistError(ValueError):
    pass


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise NetlistError(f"unparsable capacitance {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def statements(lines):
    joined = []
    for line in lines:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read(path):
    """Nets of the netlist and the summed capacitance of each unordered net pair, in fF."""
    nets = set()
    pairs = Counter()
    with open(path) as netlist:
        lines = statements(netlist)
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        kind = fields[0][0].lower()
        if fields[0].lower() == ".subckt":
            nets.update(fields[2:])
        elif kind == "x":
            nets.update(fields[1:-1])
        elif kind in NODES:
            nets.update(fields[1:1 + NODES[kind]])
        if kind != "c":
            continue
        if len(fields) < 4:
            raise NetlistError(f"{path}: capacitor without a value: {line}")
        first, second = fields[1], fields[2]
        if first == second:
            continue
        try:
            pairs[frozenset((first, second))] += farads(fields[3]) * 1e15
        except NetlistError as error:
            raise NetlistError(f"{path}: {error} in {fields[0]}") from error
    return nets, pairs


def couplings(pairs, taps, swinging):
    return {(net, tap): pairs.get(frozenset((net, tap)), 0.0) for net in swinging for tap in taps if net != tap}


def names(text):
    return [name for name in text.split(",") if name]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--taps", type=names, required=True, help="comma-separated high-impedance nets")
    parser.add_argument("--swinging", type=names, required=True, help="comma-separated nets that swing rail to rail")
    options = parser.parse_args(arguments)

    try:
        nets, pairs = read(options.netlist)
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    absent = [net for net in options.taps + options.swinging if net not in nets]
    if absent:
        print(f"coupling: {', '.join(absent)} not in {options.netlist}", file=sys.stderr)
        return 1

    found = couplings(pairs, options.taps, options.swinging)
    if not found:
        print("coupling: no pair of a swinging net and a tap to measure", file=sys.stderr)
        return 1
    for (net, tap), value in found.items():
        print(f"{net}_to_{tap}_ff = {value:.3f}")
    (net, tap), value = max(found.items(), key=lambda item: item[1])
    print(f"largest_pair = {net}_to_{tap}")
    print(f"largest_ff = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
