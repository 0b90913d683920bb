#!/usr/bin/env python3
"""LEF abstract of the drawn core: its size, the labelled pins as drawn, and obstructions over the rest."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from gds_input import MeasureError, load, shapes

# drawing layer of each metal and its LEF name
METALS = [
    (8, "Metal1"),
    (10, "Metal2"),
    (30, "Metal3"),
    (50, "Metal4"),
    (67, "Metal5"),
    (126, "TopMetal1"),
    (134, "TopMetal2"),
]
DRAWING = 0
PIN = 2

# pin name, direction, use, in the schematic's port order
PINS = [
    ("vdd", "INOUT", "POWER"),
    ("vss", "INOUT", "GROUND"),
    ("reset_n", "OUTPUT", "SIGNAL"),
    ("por", "OUTPUT", "SIGNAL"),
    ("bod_n", "OUTPUT", "SIGNAL"),
]


def number(value, dbu):
    text = f"{value * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def geometry(polygon, dbu):
    if polygon.is_box():
        box = polygon.bbox()
        corners = (box.left, box.bottom, box.right, box.top)
        return "RECT " + " ".join(number(value, dbu) for value in corners) + " ;"
    points = [number(value, dbu) for point in polygon.each_point_hull() for value in (point.x, point.y)]
    return "POLYGON " + " ".join(points) + " ;"


def rectangles(region):
    # horizontal slabs, ordered bottom to top and left to right, so that the file is stable
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return sorted(pieces.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def read_pins(layout, cell, path):
    known = [name for name, _, _ in PINS]
    found = {}
    for datatype_layer, metal in METALS:
        index = layout.find_layer(datatype_layer, PIN)
        if index is None:
            continue
        drawn = shapes(layout, cell, (datatype_layer, PIN))
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            name = text.string
            if name not in known:
                raise MeasureError(f"{path}: label {name} on {metal} is no pin of okepor")
            point = text.position()
            under = [polygon for polygon in drawn.each() if polygon.inside(point)]
            if not under:
                raise MeasureError(f"{path}: no {metal} pin shape under the label {name}")
            found.setdefault(name, {}).setdefault(metal, db.Region()).insert(under)
    missing = [name for name in known if name not in found]
    if missing:
        raise MeasureError(f"{path}: no pin label for {', '.join(missing)}")
    return found


def abstract(path, top, source):
    layout, cell = load(path, top)
    dbu = layout.dbu
    outline = cell.bbox()
    if outline.empty():
        raise MeasureError(f"{path}: cell {top} is empty")
    if outline.left != 0 or outline.bottom != 0:
        raise MeasureError(f"{path}: the lower left corner of {top} lies at "
                           f"({outline.left * dbu:g}, {outline.bottom * dbu:g}) um, not at the origin")

    pins = read_pins(layout, cell, path)
    used = []
    for datatype_layer, metal in METALS:
        drawn = shapes(layout, cell, (datatype_layer, DRAWING)) + shapes(layout, cell, (datatype_layer, PIN))
        if not drawn.is_empty():
            used.append(metal)
    layers = {metal: datatype_layer for datatype_layer, metal in METALS}
    for name in pins:
        for metal, region in pins[name].items():
            drawn = shapes(layout, cell, (layers[metal], DRAWING))
            if not (region - drawn).is_empty():
                raise MeasureError(f"{path}: pin {name} reaches beyond the drawn {metal}")

    lines = [
        f"# written by layout/okepor_lef.py from {source}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {top}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {top} 0 0 ;",
        f"  SIZE {number(outline.width(), dbu)} BY {number(outline.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    for name, direction, use in PINS:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for metal, region in pins[name].items():
            lines += ["    PORT", f"      LAYER {metal} ;"]
            lines += [f"        {geometry(polygon, dbu)}" for polygon in rectangles(region.merged())]
            lines.append("    END")
        lines.append(f"  END {name}")

    # every metal that the core uses is blocked outside its pins
    lines.append("  OBS")
    for metal in used:
        blocked = db.Region(outline)
        for name in pins:
            if metal in pins[name]:
                blocked -= pins[name][metal]
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {geometry(polygon, dbu)}" for polygon in rectangles(blocked)]
    lines += ["  END", f"END {top}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("lef")
    arguments = parser.parse_args()

    try:
        text = abstract(arguments.gds, arguments.top, arguments.gds)
    except MeasureError as error:
        print(f"okepor_lef: {error}", file=sys.stderr)
        return 2

    output = Path(arguments.lef)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
