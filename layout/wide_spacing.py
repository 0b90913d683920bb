#!/usr/bin/env python3
"""Wide-line spacing measured on the GDS: M1.e, M1.f, Mn.e and Mn.f on Metal2 to Metal5, and TM2.bR."""

import argparse
import sys
from collections import namedtuple

import klayout.db as db

from gds_input import MeasureError, load, shapes

# drawing layers as in the kit's sg13g2.map, and the inductor marker that TM2.bR leaves out
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

# thresholds as the kit's deck takes them from sg13g2_tech_default.json, in um
Rule = namedtuple("Rule", "name metal layer width run space exclude")
RULES = [
    Rule("M1.e", "metal1", METAL1, 0.3, 1.0, 0.22, None),
    Rule("M1.f", "metal1", METAL1, 10.0, 10.0, 0.6, None),
    Rule("M2.e", "metal2", METAL2, 0.39, 1.0, 0.24, None),
    Rule("M2.f", "metal2", METAL2, 10.0, 10.0, 0.6, None),
    Rule("M3.e", "metal3", METAL3, 0.39, 1.0, 0.24, None),
    Rule("M3.f", "metal3", METAL3, 10.0, 10.0, 0.6, None),
    Rule("M4.e", "metal4", METAL4, 0.39, 1.0, 0.24, None),
    Rule("M4.f", "metal4", METAL4, 10.0, 10.0, 0.6, None),
    Rule("M5.e", "metal5", METAL5, 0.39, 1.0, 0.24, None),
    Rule("M5.f", "metal5", METAL5, 10.0, 10.0, 0.6, None),
    Rule("TM2.bR", "topmetal2", TOPMETAL2, 5.0, 50.0, 5.0, IND),
]
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]

Violation = namedtuple("Violation", "rule space run box")


def flat(layout, cell, layer):
    region = shapes(layout, cell, layer)
    region.merge()
    return region


def wide_part(metal, exclude, width):
    # "wider than" as the kit reads it: what survives an opening by half the width, so a line of
    # exactly the width drops out
    half = round(width / 2)
    source = metal - exclude if exclude is not None else metal
    return source.sized(-half).sized(half)


def short_pairs(metal, wide, space):
    # every facing stretch closer than the space, with no run limit yet; as in the kit's deck a
    # gap inside one merged shape is a notch and is not measured here
    return metal.separation_check(wide, space, False, db.Region.Projection, None, None, None)


def direction(pair):
    edge = pair.first
    if edge.dy() == 0:
        return "horizontal"
    if edge.dx() == 0:
        return "vertical"
    return None


def runs(pairs):
    # The kit's deck takes the run edge by edge, so a neighbour with a jog in it is measured as two
    # short runs. Here the short-space stretches that touch along a line are merged first, and the
    # run is the length of the merged stretch, which is never shorter than the kit's.
    groups = {"horizontal": [], "vertical": []}
    for pair in pairs.each():
        key = direction(pair)
        if key is None:
            length = min(pair.first.length(), pair.second.length())
            yield pair.polygon(0).bbox(), length, pair.distance()
        else:
            groups[key].append(pair)

    for key, members in groups.items():
        if not members:
            continue
        stretches = db.Region([pair.polygon(0) for pair in members])
        stretches.merge()
        for stretch in stretches.each():
            box = stretch.bbox()
            inside = [pair.distance() for pair in members if stretch.inside(pair.polygon(0).bbox().center())]
            length = box.width() if key == "horizontal" else box.height()
            yield box, length, min(inside)


def measure(path, top):
    layout, cell = load(path, top)
    dbu = layout.dbu
    metals = {rule.layer: flat(layout, cell, rule.layer) for rule in RULES}
    if all(region.is_empty() for region in metals.values()):
        raise MeasureError(f"{path}: cell {top} holds no metal on the checked layers")

    violations = []
    wide_shapes = {}
    for rule in RULES:
        metal = metals[rule.layer]
        if metal.is_empty():
            continue
        exclude = flat(layout, cell, rule.exclude) if rule.exclude else None
        wide = wide_part(metal, exclude, rule.width / dbu)
        # the first rule of each metal has the narrowest width threshold
        wide_shapes.setdefault(rule.metal, wide.count())
        if wide.is_empty():
            continue

        # "run above" as the kit reads it: at least one grid step over the run
        least_run = round(rule.run / dbu) + 1
        for box, length, space in runs(short_pairs(metal, wide, round(rule.space / dbu))):
            if length >= least_run:
                violations.append(Violation(rule, space * dbu, length * dbu, box.to_dtype(dbu)))
    return violations, wide_shapes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/okepor.gds")
    parser.add_argument("top", nargs="?", default="okepor")
    arguments = parser.parse_args()

    try:
        violations, wide_shapes = measure(arguments.gds, arguments.top)
    except MeasureError as error:
        print(f"wide_spacing: {error}", file=sys.stderr)
        return 2

    # locations for the layout, on stderr to keep stdout to figures
    for violation in violations:
        box = violation.box
        print(f"{violation.rule.name}: {violation.space:.3f} um over a run of {violation.run:.3f} um from "
              f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um, "
              f"{violation.rule.space:g} um needed", file=sys.stderr)

    print(f"wide_violations = {len(violations)}")
    for metal in METALS:
        count = sum(1 for violation in violations if violation.rule.metal == metal)
        print(f"{metal}_violations = {count}")
    for metal in METALS:
        print(f"{metal}_wide_shapes = {wide_shapes.get(metal, 0)}")

    worst = max(violations, key=lambda violation: violation.rule.space - violation.space, default=None)
    if worst is None:
        print("wide_worst_shortfall_um = 0.000")
    else:
        print(f"wide_worst_shortfall_um = {worst.rule.space - worst.space:.3f}")
        center = worst.box.center()
        print(f"wide_spacing: worst is {worst.rule.name}, {worst.space:.3f} um against {worst.rule.space:g} um "
              f"at ({center.x:.3f}, {center.y:.3f}) um", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
