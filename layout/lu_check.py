#!/usr/bin/env python3
"""LU.b measured at every point: N+ active outside NWell must lie within 20 um of a substrate tie."""

import argparse
import math
import sys

import klayout.db as db

from gds_input import MeasureError, load, shapes

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

REACH_UM = 20.0
DISC_POINTS = 256
RESOLUTION_UM = 0.001


def derive(layout, cell):
    # same derivation as the kit's deck: nactiv, pactiv, and pwell as all that is neither NWell nor PWell:block
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    outside_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nactiv = activ - (psd + shapes(layout, cell, NSD_BLOCK))
    pactiv = activ & psd
    return nactiv - outside_pwell, pactiv - outside_pwell


def disc(radius):
    # vertices are truncated toward the centre, so the polygon lies inside the circle and the
    # check errs toward a violation, by under 3 nm at 20 um
    points = []
    for step in range(DISC_POINTS):
        angle = 2 * math.pi * step / DISC_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(disc(radius))


def worst_reach(violations, ties, reach, resolution):
    # smallest grow distance that covers every violation, by bisection
    box = violations.bbox() + ties.bbox()
    low = reach
    high = int(math.hypot(box.width(), box.height()) * 1.001) + 2
    while high - low > resolution:
        middle = (low + high) // 2
        if uncovered(violations, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def measure(path, top):
    layout, cell = load(path, top)
    nplus, ties = derive(layout, cell)
    if nplus.is_empty():
        raise MeasureError(f"{path}: cell {top} holds no N+ active outside NWell")

    dbu = layout.dbu
    reach = round(REACH_UM / dbu)
    violations = uncovered(nplus, ties, reach)
    result = {
        "violations": list(violations.each()),
        "worst_area_um2": max((polygon.area() for polygon in violations.each()), default=0) * dbu * dbu,
        "worst_excess_um": 0.0,
        "dbu": dbu,
    }
    if violations.is_empty():
        return result
    if ties.is_empty():
        result["worst_excess_um"] = None
        return result

    resolution = max(1, round(RESOLUTION_UM / dbu))
    result["worst_excess_um"] = (worst_reach(violations, ties, reach, resolution) - reach) * dbu
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/okepor.gds")
    parser.add_argument("top", nargs="?", default="okepor")
    arguments = parser.parse_args()

    try:
        result = measure(arguments.gds, arguments.top)
    except MeasureError as error:
        print(f"lu_check: {error}", file=sys.stderr)
        return 2

    # locations for the layout, on stderr to keep stdout to figures
    dbu = result["dbu"]
    for polygon in result["violations"]:
        box = polygon.bbox()
        print(f"LU.b: N+ active from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
              f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um lies over {REACH_UM:g} um from every "
              f"substrate tie", file=sys.stderr)

    print(f"lu_violations = {len(result['violations'])}")
    print(f"lu_worst_area_um2 = {result['worst_area_um2']:.3f}")
    if result["worst_excess_um"] is None:
        print("lu_check: no substrate tie in the layout, so no excess distance is given", file=sys.stderr)
    else:
        print(f"lu_worst_excess_um = {result['worst_excess_um']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
