#!/usr/bin/env python3
"""Drawn matching of the core: the input pairs' centroids, dummies and rotation, and the gate dividers' centroids."""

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

# the comparators share the input on vp, each pair has its own other input
SHARED_INPUT = "vp"
PAIRS = {"pair": "vn", "bod_pair": "vb"}

# a gate divider is named by the net at the drain of its key device
DIVIDERS = {"vn": "ndiv", "vp": "pdiv", "vb": "bdiv"}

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
        # source and drain diffusions, the active that no gate crosses
        self.layers["diffusion"] = shapes(layout, top, ACTIV) - self.layers["gatpoly"]
        for name, region in self.layers.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower, upper in (("gatpoly", "cont"), ("diffusion", "cont"), ("cont", "metal1"), ("metal1", "via1"),
                             ("via1", "metal2")):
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

    def probe(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            raise MeasureError(f"nothing to probe on {layer} at {point}")
        return net.cluster_id


# devices, one for each placed cell that holds a gate or a resistor body; a
# MOS device's terminals are its gate and then its diffusions

def classify(layout, cell):
    active = shapes(layout, cell, ACTIV)
    gate = shapes(layout, cell, GATPOLY) & active
    if not gate.is_empty():
        kind = "pmos" if not (gate & shapes(layout, cell, PSD)).is_empty() else "nmos"
        box = gate.bbox()
        probes = [("gatpoly", inside_point(next(gate.each())))]
        probes += [("diffusion", inside_point(piece)) for piece in (active - shapes(layout, cell, GATPOLY)).each()]
        return kind, gate.bbox(), (box.width(), box.height(), gate.area()), probes

    body = shapes(layout, cell, POLYRES)
    if body.is_empty():
        return None
    kind = "rhigh" if not (body & shapes(layout, cell, NSD)).is_empty() else "poly resistor"
    heads = shapes(layout, cell, GATPOLY) - body
    probes = [("gatpoly", inside_point(head)) for head in heads.each()]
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
            terminals = [wiring.probe(layer, trans * point) for layer, point in probes]
            rotation = (round(trans.angle) % 360, trans.is_mirror())
            found.append(Device(kind, instance.cell.name, (trans * box).center(), rotation, size, terminals))
    return found


def centroid(members):
    return db.DPoint(sum(member.center.x for member in members) / len(members),
                     sum(member.center.y for member in members) / len(members))


def distance(first, second):
    return math.hypot(first.x - second.x, first.y - second.y)


# input pairs, the fingers on the shared input going to the pair whose own
# fingers lie nearest

def pairs(found, wiring):
    shared = wiring.net(SHARED_INPUT)
    own = {name: wiring.net(net) for name, net in PAIRS.items()}
    mos = [device for device in found if device.kind in ("nmos", "pmos")]
    sides = {name: {PAIRS[name]: [device for device in mos if device.terminals[0] == net]}
             for name, net in own.items()}
    for name, side in sides.items():
        fingers = side[PAIRS[name]]
        if len(fingers) < 2:
            raise MeasureError(f"{len(fingers)} finger(s) of the input pair {name} have the gate on "
                               f"{PAIRS[name]}, two or more needed")
        side[SHARED_INPUT] = []

    def reach(device, name):
        return min(distance(device.center, finger.center) for finger in sides[name][PAIRS[name]])

    for device in mos:
        if device.terminals[0] == shared:
            nearest = min(sides, key=lambda name: reach(device, name))
            sides[nearest][SHARED_INPUT].append(device)

    # a finger of the other pair is no dummy
    candidates = [device for device in mos if device.terminals[0] not in {shared, *own.values()}]
    return {name: pair(name, side, candidates) for name, side in sides.items()}


def pair(name, sides, candidates):
    for net, fingers in sides.items():
        if len(fingers) < 2:
            raise MeasureError(f"{len(fingers)} finger(s) of the input pair {name} have the gate on {net}, "
                               "two or more needed")
    fingers = [device for side in sides.values() for device in side]
    if len({(device.kind, device.size) for device in fingers}) != 1:
        raise MeasureError(f"the input pair {name}'s fingers differ in kind or size")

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
        raise MeasureError(f"the input pair {name}'s fingers do not lie in one row")

    fingers.sort(key=along)
    pitch = max(along(second) - along(first) for first, second in zip(fingers, fingers[1:]))
    in_row = [device for device in candidates if abs(across(device) - line) <= band]
    dummies = []
    for end, sign in ((fingers[0], -1), (fingers[-1], 1)):
        beyond = [device for device in in_row if sign * (along(device) - along(end)) > 0]
        nearest = min(beyond, key=lambda device: abs(along(device) - along(end)), default=None)
        if (nearest is not None and (nearest.kind, nearest.size) == (end.kind, end.size)
                and abs(along(nearest) - along(end)) <= DUMMY_REACH * pitch):
            dummies.append(nearest)

    row = sorted(fingers + dummies, key=along)
    names = {id(device): net for net, side in sides.items() for device in side}
    order = " ".join(names.get(id(device), "dummy") for device in row)
    first, second = sides.values()
    return {
        "centroid": distance(centroid(first), centroid(second)),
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
    keys = {wiring.net(net): name for net, name in DIVIDERS.items()}
    gate_names = defaultdict(set)
    gates = set()
    for device in found:
        if device.kind in ("nmos", "pmos"):
            gates.add(device.terminals[0])
            gate_names[device.terminals[0]].update(keys[net] for net in device.terminals[1:] if net in keys)
    bars = [device for device in found if device.kind == "rhigh" and device.terminals[0] != device.terminals[1]]

    result = {}
    for chain, nets in chains(bars, vdd, vss):
        if nets[-1] != vss:
            continue
        junctions = [index for index, net in enumerate(nets[:-1]) if net in gates]
        if len(junctions) != 1:
            continue
        names = gate_names[nets[junctions[0]]]
        if len(names) != 1:
            continue
        name = names.pop()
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
    return layout.dbu, pairs(found, wiring), dividers(found, wiring)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/okepor.gds")
    parser.add_argument("top", nargs="?", default="okepor")
    arguments = parser.parse_args()

    try:
        dbu, input_pairs, gate_dividers = measure(arguments.gds, arguments.top)
    except MeasureError as error:
        print(f"matching_check: {error}", file=sys.stderr)
        return 2

    # the rows as drawn, on stderr to keep stdout to figures
    for name, input_pair in input_pairs.items():
        print(f"matching_check: {name} row along {input_pair['axis']}: {input_pair['order']}", file=sys.stderr)
        for device in input_pair["row"]:
            angle, mirror = device.rotation
            print(f"matching_check: {device.cell} at ({device.center.x * dbu:.3f}, {device.center.y * dbu:.3f}) um, "
                  f"r{angle}{' mirrored' if mirror else ''}", file=sys.stderr)

    for name, input_pair in input_pairs.items():
        print(f"{name}_centroid_um = {input_pair['centroid'] * dbu:.3f}")
        print(f"{name}_dummies = {input_pair['dummies']}")
        print(f"{name}_rotation = {input_pair['rotation']}")
    for name in DIVIDERS.values():
        divider = gate_dividers[name]
        print(f"{name}_divider_centroid_um = {distance(centroid(divider.upper), centroid(divider.lower)) * dbu:.3f}")
        print(f"{name}_upper_units = {len(divider.upper)}")
        print(f"{name}_lower_units = {len(divider.lower)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
