#!/usr/bin/env python3
"""Drawn matching of the core: the input pair's centroids, dummies and rotation, and the gate dividers' centroids."""

import argparse
import math
import sys
from collections import defaultdict, namedtuple
from dataclasses import dataclass

import klayout.db as db

from gds_input import MeasureError, load, shapes

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
POLYRES = (128, 0)

PAIR_NETS = ("vp", "vn")
DIVIDERS = {"nmos": "ndiv", "pmos": "pdiv"}

# a dummy sits in the slot next to the end finger, not anywhere further along the row
DUMMY_REACH = 1.5

Divider = namedtuple("Divider", "upper lower")


@dataclass(eq=False)
class Device:
    kind: str
    cell: str
    center: db.Point
    rotation: tuple
    size: tuple
    terminals: list


def inside_point(polygon):
    point = polygon.bbox().center()
    if not polygon.inside(point):
        raise MeasureError(f"no probe point inside the device shape at {polygon.bbox()}")
    return point


# nets of the drawn wiring, flat

class Wiring:
    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        self.layers = {}
        for name, layer in (("gatpoly", GATPOLY), ("cont", CONT), ("metal1", METAL1), ("via1", VIA1),
                            ("metal2", METAL2)):
            self.layers[name] = shapes(layout, top, layer)
            self.l2n.register(self.layers[name], name)
            self.l2n.connect(self.layers[name])
        for lower, upper in (("gatpoly", "cont"), ("cont", "metal1"), ("metal1", "via1"), ("via1", "metal2")):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for name, layer in (("metal2_text", METAL2_TEXT), ("metal2_pin", METAL2_PIN)):
            texts = shapes(layout, top, layer, db.Texts)
            self.l2n.register(texts, name)
            self.l2n.connect(self.layers["metal2"], texts)
        self.l2n.extract_netlist()

        self.names = defaultdict(list)
        circuit = self.l2n.netlist().circuit_by_name(top.name)
        for net in circuit.each_net():
            if net.name:
                self.names[net.name].append(net.cluster_id)

    def net(self, name):
        found = self.names.get(name, [])
        if not found:
            raise MeasureError(f"no net is labelled {name}")
        if len(found) > 1:
            raise MeasureError(f"{len(found)} separate nets are labelled {name}")
        return found[0]

    def probe(self, point):
        net = self.l2n.probe_net(self.layers["gatpoly"], point)
        if net is None:
            raise MeasureError(f"nothing to probe on GatPoly at {point}")
        return net.cluster_id


# devices, one for each placed cell that holds a gate or a resistor body

def classify(layout, cell):
    gate = shapes(layout, cell, GATPOLY) & shapes(layout, cell, ACTIV)
    if not gate.is_empty():
        kind = "pmos" if not (gate & shapes(layout, cell, PSD)).is_empty() else "nmos"
        box = gate.bbox()
        probes = [inside_point(next(gate.each()))]
        return kind, gate.bbox(), (box.width(), box.height(), gate.area()), probes

    body = shapes(layout, cell, POLYRES)
    if body.is_empty():
        return None
    kind = "rhigh" if not (body & shapes(layout, cell, NSD)).is_empty() else "poly resistor"
    heads = shapes(layout, cell, GATPOLY) - body
    probes = [inside_point(head) for head in heads.each()]
    if kind == "rhigh" and len(probes) != 2:
        raise MeasureError(f"rhigh cell {cell.name} has {len(probes)} heads, two expected")
    box = body.bbox()
    return kind, box, (box.width(), box.height(), body.area()), probes


def devices(layout, top, wiring):
    found = []
    kinds = {}
    for instance in top.each_inst():
        index = instance.cell_index
        if index not in kinds:
            kinds[index] = classify(layout, layout.cell(index))
        if kinds[index] is None:
            continue
        kind, box, size, probes = kinds[index]
        for trans in instance.cell_inst.each_cplx_trans():
            terminals = [wiring.probe(trans * point) for point in probes]
            rotation = (round(trans.angle) % 360, trans.is_mirror())
            found.append(Device(kind, instance.cell.name, (trans * box).center(), rotation, size, terminals))
    return found


def centroid(members):
    return db.DPoint(sum(member.center.x for member in members) / len(members),
                     sum(member.center.y for member in members) / len(members))


def distance(first, second):
    return math.hypot(first.x - second.x, first.y - second.y)


# input pair

def pair(found, wiring):
    nets = {name: wiring.net(name) for name in PAIR_NETS}
    mos = [device for device in found if device.kind in ("nmos", "pmos")]
    sides = {name: [device for device in mos if device.terminals[0] == net] for name, net in nets.items()}
    for name, fingers in sides.items():
        if len(fingers) < 2:
            raise MeasureError(f"{len(fingers)} finger(s) of the input pair have the gate on {name}, "
                               "two or more needed")
    fingers = sides["vp"] + sides["vn"]
    if len({(device.kind, device.size) for device in fingers}) != 1:
        raise MeasureError("the input pair's fingers differ in kind or size")

    # the row runs along the axis with the larger spread of the finger centres
    xs = [device.center.x for device in fingers]
    ys = [device.center.y for device in fingers]
    along_x = max(xs) - min(xs) >= max(ys) - min(ys)

    def along(device):
        return device.center.x if along_x else device.center.y

    def across(device):
        return device.center.y if along_x else device.center.x

    band = min(fingers[0].size[:2]) / 2
    line = sum(across(device) for device in fingers) / len(fingers)
    if any(abs(across(device) - line) > band for device in fingers):
        raise MeasureError("the input pair's fingers do not lie in one row")

    fingers.sort(key=along)
    pitch = max(along(second) - along(first) for first, second in zip(fingers, fingers[1:]))
    others = [device for device in mos if all(device is not finger for finger in fingers)]
    in_row = [device for device in others if abs(across(device) - line) <= band]
    dummies = []
    for end, sign in ((fingers[0], -1), (fingers[-1], 1)):
        beyond = [device for device in in_row if sign * (along(device) - along(end)) > 0]
        nearest = min(beyond, key=lambda device: abs(along(device) - along(end)), default=None)
        if (nearest is not None and (nearest.kind, nearest.size) == (end.kind, end.size)
                and abs(along(nearest) - along(end)) <= DUMMY_REACH * pitch):
            dummies.append(nearest)

    row = sorted(fingers + dummies, key=along)
    names = {nets["vp"]: "vp", nets["vn"]: "vn"}
    order = " ".join(names.get(device.terminals[0], "dummy") for device in row)
    return {
        "centroid": distance(centroid(sides["vp"]), centroid(sides["vn"])),
        "dummies": int(len(dummies) == 2),
        "rotation": int(len({device.rotation for device in row}) == 1),
        "order": order,
        "axis": "x" if along_x else "y",
        "row": row,
    }


# gate dividers, walked as chains of rhigh bars from vdd

def other(bar, net):
    first, second = bar.terminals
    return second if first == net else first


def chains(bars, start, stop):
    by_net = defaultdict(list)
    for bar in bars:
        for net in set(bar.terminals):
            by_net[net].append(bar)
    for first in by_net[start]:
        chain = [first]
        nets = [other(first, start)]
        while nets[-1] != stop:
            onward = [bar for bar in by_net[nets[-1]] if bar is not chain[-1]]
            if len(onward) != 1 or any(onward[0] is bar for bar in chain):
                break
            chain.append(onward[0])
            nets.append(other(onward[0], nets[-1]))
        yield chain, nets


def dividers(found, wiring):
    vdd, vss = wiring.net("vdd"), wiring.net("vss")
    gate_kinds = defaultdict(set)
    for device in found:
        if device.kind in ("nmos", "pmos"):
            gate_kinds[device.terminals[0]].add(device.kind)
    bars = [device for device in found if device.kind == "rhigh" and device.terminals[0] != device.terminals[1]]

    result = {}
    for chain, nets in chains(bars, vdd, vss):
        if nets[-1] != vss:
            continue
        junctions = [index for index, net in enumerate(nets[:-1]) if gate_kinds.get(net)]
        if len(junctions) != 1:
            continue
        kinds = gate_kinds[nets[junctions[0]]]
        if len(kinds) != 1:
            continue
        name = DIVIDERS[kinds.pop()]
        if name in result:
            raise MeasureError(f"two rhigh chains from vdd to vss drive the gates of the {name} key device")
        result[name] = Divider(chain[:junctions[0] + 1], chain[junctions[0] + 1:])

    for name in DIVIDERS.values():
        if name not in result:
            raise MeasureError(f"no rhigh chain from vdd through a gate net to vss for {name}")
    return result


def measure(path, top):
    layout, cell = load(path, top)
    wiring = Wiring(layout, cell)
    found = devices(layout, cell, wiring)
    return layout.dbu, pair(found, wiring), dividers(found, wiring)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/okepor.gds")
    parser.add_argument("top", nargs="?", default="okepor")
    arguments = parser.parse_args()

    try:
        dbu, input_pair, gate_dividers = measure(arguments.gds, arguments.top)
    except MeasureError as error:
        print(f"matching_check: {error}", file=sys.stderr)
        return 2

    # the row as drawn, on stderr to keep stdout to figures
    print(f"matching_check: input pair row along {input_pair['axis']}: {input_pair['order']}", file=sys.stderr)
    for device in input_pair["row"]:
        angle, mirror = device.rotation
        print(f"matching_check: {device.cell} at ({device.center.x * dbu:.3f}, {device.center.y * dbu:.3f}) um, "
              f"r{angle}{' mirrored' if mirror else ''}", file=sys.stderr)

    print(f"pair_centroid_um = {input_pair['centroid'] * dbu:.3f}")
    print(f"pair_dummies = {input_pair['dummies']}")
    print(f"pair_rotation = {input_pair['rotation']}")
    for name in ("ndiv", "pdiv"):
        divider = gate_dividers[name]
        print(f"{name}_divider_centroid_um = {distance(centroid(divider.upper), centroid(divider.lower)) * dbu:.3f}")
        print(f"{name}_upper_units = {len(divider.upper)}")
        print(f"{name}_lower_units = {len(divider.lower)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
