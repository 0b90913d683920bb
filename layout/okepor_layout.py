import os

import klayout.db as db

# unit counts, which must equal the netlists' strings
RH_UNITS = 2
R1_UNITS = 23
R2_UNITS = 24
R3_UNITS = 44
R4_UNITS = 37
R5_UNITS = 11
R6_UNITS = 22
RT_UNITS = 27

# key device stacks as (devices, w, l), which must equal the netlists
M1_STACK = (8, 2, 8.75)
M2_STACK = (4, 1.4, 7.5)

RHIGH_LENGTH = 40.0
RPPD_LENGTH = 100.0
BAR_WIDTH = 0.5

# hysteresis switch gate, high while reset is asserted
HYSTERESIS_GATE = "rst"

OUTPUT = os.environ.get("OKEPOR_GDS", "build/gds/okepor.gds")

GRID = 0.005
# bars 0.86 um apart share their pSD, EXTBlock and SalBlock; 1 um left notches
# in all three (pSD.b, EXTB.b, Sal.b)
BAR_PITCH = 0.86
TRACK_PITCH = 0.6
BUS_PITCH = 0.6
LANE_PITCH = 0.7
M1_WIDTH = 0.2
M2_WIDTH = 0.3
GROUP_GAP = 3.0
BLOCK_GAP = 2.0

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
NWELL = (31, 0)

BUSES = ["vss", "vdd", "vn", "vp", "rh", "g1", "g2", "tail", "left", "right", "out", "rst", "reset_n"]
PINS = ["vdd", "vss", "reset_n"]
LABELS = ["vn", "vp", "out", "rst"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("okepor")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def hwire(layer, y, x1, x2, width):
    rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via1(x, y):
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def poly_contact(x, y):
    rect(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    trans = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def um(value):
    return f"{value:g}u"


# channel of horizontal Metal1 buses under the core

class Channel:
    def __init__(self, y):
        self.y = {net: y + index * BUS_PITCH for index, net in enumerate(BUSES)}
        self.xs = {net: [] for net in BUSES}
        self.top = y + (len(BUSES) - 1) * BUS_PITCH

    def drop(self, net, x, y):
        bus_y = self.y[net]
        vwire(METAL2, x, bus_y, y, M2_WIDTH)
        via1(x, bus_y)
        self.xs[net].append(x)

    def draw(self):
        for net in BUSES:
            if self.xs[net]:
                # a bus with one drop still needs the Metal1 area of M1.d
                left = min(min(self.xs[net]), max(self.xs[net]) - 0.3)
                right = max(max(self.xs[net]), left + 0.6)
                hwire(METAL1, self.y[net], left, right, M1_WIDTH)


# lanes that carry a row's edge taps out to its side

def lanes(taps, edge, side, direction, first, channel, lane_offset=0):
    # the tap nearest the side takes the lane nearest the row, and the lanes
    # turn down in an order that keeps every Metal2 crossing out
    order = sorted(taps, key=lambda tap: abs(side - tap[1]))
    count = len(order)
    for index, (net, x, y) in enumerate(order):
        if edge == "top":
            lane_y = first + index * LANE_PITCH
            lane_x = side + direction * (lane_offset + index) * TRACK_PITCH
        else:
            lane_y = first - index * LANE_PITCH
            lane_x = side + direction * (lane_offset + count - 1 - index) * TRACK_PITCH
        vwire(METAL2, x, y, lane_y, M2_WIDTH)
        hwire(METAL2, lane_y, x, lane_x, M2_WIDTH)
        channel.drop(net, lane_x, lane_y)
    return count


# resistor bars

def bar(kind, length, x, y):
    params = {"w": um(BAR_WIDTH), "l": um(length), "b": "0"}
    place(kind, params, x, y)


def head_y(y0, length, end):
    return y0 - 0.28 if end == "bottom" else y0 + length + 0.28


def other(end):
    return "top" if end == "bottom" else "bottom"


def tie_dummy(cx, y0, length):
    via1(cx, head_y(y0, length, "bottom"))
    via1(cx, head_y(y0, length, "top"))
    vwire(METAL2, cx, head_y(y0, length, "bottom"), head_y(y0, length, "top"), M2_WIDTH)
    return ("vss", cx, head_y(y0, length, "bottom"))


def serpentine(kind, length, units, x0, y0, start_net, end_net, mirrored, channel):
    count = units + 2

    def cx(position):
        slot = count - 1 - position if mirrored else position
        return x0 + slot * BAR_PITCH + BAR_WIDTH / 2

    for position in range(count):
        bar(kind, length, cx(position) - BAR_WIDTH / 2, y0)

    for k in range(1, units):
        y = head_y(y0, length, "top" if k % 2 else "bottom")
        hwire(METAL1, y, cx(k), cx(k + 1), 0.26)

    for position in (0, count - 1):
        net, x, y = tie_dummy(cx(position), y0, length)
        channel.drop(net, x, y)

    start_y = head_y(y0, length, "bottom")
    via1(cx(1), start_y)
    channel.drop(start_net, cx(1), start_y)

    end = "top" if units % 2 else "bottom"
    end_y = head_y(y0, length, end)
    via1(cx(units), end_y)
    if end == "bottom":
        channel.drop(end_net, cx(units), end_y)
    else:
        direction = -1 if mirrored else 1
        side = cx(count - 1) + direction * 1.0
        lanes([(end_net, cx(units), end_y)], "top", side, direction, y0 + length + 1.0, channel)
    return count * BAR_PITCH


def interleaved(first_units, second_units, taps, x0, y0, nets, mirrored, channel):
    length = RHIGH_LENGTH
    start_net, junction_net, end_net = nets
    total = first_units + second_units
    count = total + 2

    def cx(position):
        slot = count - 1 - position if mirrored else position
        return x0 + slot * BAR_PITCH + BAR_WIDTH / 2

    first, second = [], []
    for index in range(total):
        if ((index + 1) * second_units) // total > (index * second_units) // total:
            second.append(index + 1)
        else:
            first.append(index + 1)
    second.reverse()

    for position in range(count):
        bar("rhigh", length, cx(position) - BAR_WIDTH / 2, y0)

    link_y = {"bottom": y0 - 1.0, "top": y0 + length + 1.0}
    tap_y = {"bottom": y0 - 1.6, "top": y0 + length + 1.6}
    edge_taps = {"bottom": [], "top": []}

    # first string on metal1 beyond the heads
    for k in range(1, first_units):
        end = "top" if k % 2 else "bottom"
        for position in (first[k - 1], first[k]):
            vwire(METAL1, cx(position), head_y(y0, length, end), link_y[end], M1_WIDTH)
        hwire(METAL1, link_y[end], cx(first[k - 1]), cx(first[k]), M1_WIDTH)
        if k in taps:
            x = cx(first[k - 1])
            vwire(METAL1, x, link_y[end], tap_y[end], M1_WIDTH)
            via1(x, tap_y[end])
            edge_taps[end].append((taps[k], x, tap_y[end]))

    x = cx(first[0])
    vwire(METAL1, x, head_y(y0, length, "bottom"), tap_y["bottom"], M1_WIDTH)
    via1(x, tap_y["bottom"])
    edge_taps["bottom"].append((start_net, x, tap_y["bottom"]))

    # junction of the two strings
    junction = "top" if first_units % 2 else "bottom"
    for position in (first[-1], second[0]):
        via1(cx(position), head_y(y0, length, junction))
    hwire(METAL2, head_y(y0, length, junction), cx(first[-1]), cx(second[0]), M2_WIDTH)
    edge_taps[junction].append((junction_net, cx(second[0]), head_y(y0, length, junction)))

    # second string on metal2 at the heads
    end = junction
    for k in range(1, second_units):
        end = other(end)
        y = head_y(y0, length, end)
        via1(cx(second[k - 1]), y)
        via1(cx(second[k]), y)
        hwire(METAL2, y, cx(second[k - 1]), cx(second[k]), M2_WIDTH)
    end = other(end)
    y = head_y(y0, length, end)
    via1(cx(second[-1]), y)
    edge_taps[end].append((end_net, cx(second[-1]), y))

    for position in (0, count - 1):
        edge_taps["bottom"].append(tie_dummy(cx(position), y0, length))

    direction = -1 if mirrored else 1
    side = cx(count - 1) + direction * 1.0
    below = lanes(edge_taps["bottom"], "bottom", side, direction, y0 - 2.3, channel)
    lanes(edge_taps["top"], "top", side, direction, y0 + length + 2.3, channel, lane_offset=below)
    return count * BAR_PITCH


# transistor columns with Metal2 tracks at each side

# a and b are the two diffusions, a at the left or, rotated, at the bottom
class Mos:
    def __init__(self, name, kind, w, l, a, b, gate, gate_side="left", rotated=False):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.a, self.b, self.gate, self.gate_side, self.rotated = a, b, gate, gate_side, rotated

    def width(self):
        return self.w + 0.18 if self.rotated else self.l + 0.68


class Tap:
    def __init__(self, kind, net, side):
        self.kind, self.net, self.side = kind, net, side
        self.size = 1.0 if kind == "ntap1" else 0.78

    def width(self):
        return self.size


class Group:
    def __init__(self, well, items):
        self.well, self.items = well, items


class Column:
    def __init__(self, groups, local_nets=()):
        self.groups = groups
        self.local_nets = set(local_nets)
        self.tracks = {"left": {}, "right": {}}

    def device_width(self):
        return max(item.width() for group in self.groups for item in group.items)

    def nets(self, side):
        found = []
        for group in self.groups:
            for item in group.items:
                if isinstance(item, Tap):
                    pairs = [(item.side, item.net)]
                elif item.rotated:
                    pairs = [("right", item.a), ("right", item.b), ("left", item.gate)]
                else:
                    pairs = [("left", item.a), ("right", item.b), (item.gate_side, item.gate)]
                for item_side, net in pairs:
                    if item_side == side and net not in found and net is not None:
                        found.append(net)
        return found

    def footprint(self):
        left = len(self.nets("left")) * TRACK_PITCH + 1.0
        right = len(self.nets("right")) * TRACK_PITCH + 1.0
        return left, right

    def place(self, x, y, channel):
        left_room, _ = self.footprint()
        x_device = x + left_room
        for index, net in enumerate(self.nets("left")):
            self.tracks["left"][net] = [x_device - 1.0 - index * TRACK_PITCH, []]
        right_edge = x_device + self.device_width()
        for index, net in enumerate(self.nets("right")):
            self.tracks["right"][net] = [right_edge + 1.0 + index * TRACK_PITCH, []]

        cursor = y
        for group in self.groups:
            actives = []
            for item in group.items:
                if isinstance(item, Tap):
                    ty = cursor + 0.4
                    place(item.kind, {"w": um(item.size), "l": um(item.size)}, x_device, ty)
                    self.stub(item.side, item.net, x_device + item.size / 2, ty + item.size / 2)
                    actives.append((x_device, ty, x_device + item.size, ty + item.size))
                    cursor = ty + item.size + 0.4
                elif item.rotated:
                    # 0.35 um either side keeps the pSD of stacked pmos 0.31 um apart (pSD.b)
                    my = cursor + 0.35
                    self.rotated(item, x_device, my)
                    actives.append((x_device, my, x_device + item.w, my + item.l + 0.68))
                    cursor = my + item.l + 0.68 + 0.35
                else:
                    my = cursor + 0.6
                    self.flat(item, x_device, my)
                    actives.append((x_device, my, x_device + item.l + 0.68, my + item.w))
                    cursor = my + item.w + 0.6
            if group.well is not None:
                rect(NWELL, min(a[0] for a in actives) - 0.6, min(a[1] for a in actives) - 0.6,
                     max(a[2] for a in actives) + 0.6, max(a[3] for a in actives) + 0.6)
            cursor += GROUP_GAP

        for side in ("left", "right"):
            for net, (tx, ys) in self.tracks[side].items():
                if net not in self.local_nets:
                    channel.drop(net, tx, min(ys))
                vwire(METAL2, tx, min(ys), max(ys), M2_WIDTH)
        return cursor

    def stub(self, side, net, x, y):
        tx, ys = self.tracks[side][net]
        hwire(METAL1, y, x, tx, M1_WIDTH)
        via1(tx, y)
        ys.append(y)

    def flat(self, item, x, y):
        params = {"w": um(item.w), "l": um(item.l), "ng": "1"}
        place(item.kind, params, x, y)
        gate_x = x + 0.34 + item.l / 2
        poly_contact(gate_x, y - 0.32)
        self.stub("left", item.a, x + 0.15, y + item.w / 2)
        self.stub("right", item.b, x + item.l + 0.53, y + item.w / 2)
        self.stub(item.gate_side, item.gate, gate_x, y - 0.32)

    def rotated(self, item, x, y):
        params = {"w": um(item.w), "l": um(item.l), "ng": "1"}
        place(item.kind, params, x + item.w, y, rotation=90)
        gate_y = y + 0.34 + item.l / 2
        poly_contact(x - 0.32, gate_y)
        if item.gate is None:
            # dummy: gate tied to its own source row
            rect(METAL1, x - 0.45, y + 0.05, x - 0.19, gate_y + 0.13)
            rect(METAL1, x - 0.45, y + 0.05, x + 0.3, y + 0.25)
        else:
            self.stub("left", item.gate, x - 0.32, gate_y)
        self.stub("right", item.a, x + item.w / 2, y + 0.15)
        self.stub("right", item.b, x + item.w / 2, y + item.l + 0.53)

    def width(self):
        left, right = self.footprint()
        return left + self.device_width() + right


# blocks

def stack(name, kind, size, outer, inner, gate):
    """Series devices from the inner rail up to the tap, each joint shared on one side with the next."""
    count, w, l = size
    joints = [name] + [f"{name}_{index}" for index in range(2, count)]
    nodes = [inner] + joints[::-1] + [outer]
    devices = []
    for index in range(count):
        lower, upper = nodes[index], nodes[index + 1]
        a, b = (lower, upper) if index % 2 == 0 else (upper, lower)
        devices.append(Mos(f"x{name}_{count - index}", kind, w, l, a=a, b=b, gate=gate))
    return devices, joints


def ndiv_column():
    devices, joints = stack("m1", "nmos", M1_STACK, "vn", "vss", "g1")
    return Column([
        # a tie at each end keeps every point of a tall stack within 20 um (LU.b)
        Group(None, [Tap("ptap1", "vss", "left")] + devices + [Tap("ptap1", "vss", "left")]),
        Group("vdd", [
            Mos("xmh", "pmos", 2.0, 0.5, a="vdd", b="rh", gate=HYSTERESIS_GATE),
            Tap("ntap1", "vdd", "left"),
        ]),
    ], local_nets=joints)


def pdiv_column():
    devices, joints = stack("m2", "pmos", M2_STACK, "vp", "vdd", "g2")
    return Column([
        Group("vdd", [Tap("ntap1", "vdd", "left")] + devices),
    ], local_nets=joints)


def pair_column():
    # ABBA with a dummy at each end
    def half(name, drain, gate):
        return Mos(name, "pmos", 10.0, 2.0, a="tail", b=drain, gate=gate, rotated=True)
    return Column([
        Group("tail", [
            Tap("ntap1", "tail", "right"),
            half("xmpd1", "tail", None),
            half("xmp1a", "left", "vp"),
            half("xmp2a", "right", "vn"),
            half("xmp2b", "right", "vn"),
            half("xmp1b", "left", "vp"),
            half("xmpd2", "tail", None),
            Tap("ntap1", "tail", "right"),
        ]),
    ])


def load_column():
    def load(name, drain, gate):
        return Mos(name, "nmos", 1.0, 8.0, a="vss", b=drain, gate=gate, gate_side="right")
    def mirror(name, drain):
        return Mos(name, "pmos", 4.0, 4.0, a="vdd", b=drain, gate="mirror", gate_side="right")
    return Column([
        Group(None, [
            Tap("ptap1", "vss", "left"),
            load("xmn3a", "out", "left"),
            load("xmn1a", "left", "left"),
            load("xmx1", "left", "right"),
            load("xmn2a", "right", "right"),
            load("xmn4", "mirror", "right"),
            load("xmn2b", "right", "right"),
            load("xmx2", "right", "left"),
            load("xmn1b", "left", "left"),
            load("xmn3b", "out", "left"),
            Tap("ptap1", "vss", "left"),
        ]),
        Group("vdd", [
            mirror("xmp3", "mirror"),
            mirror("xmp4a", "out"),
            mirror("xmp4b", "out"),
            Tap("ntap1", "vdd", "left"),
        ]),
    ], local_nets=["mirror"])


def schmitt_column():
    return Column([
        Group(None, [
            Tap("ptap1", "vss", "left"),
            Mos("xbuf.xmn", "nmos", 0.5, 0.13, a="vss", b="reset_n", gate="rst"),
            Mos("xmn1", "nmos", 0.3, 10.0, a="vss", b="nm", gate="out"),
            Mos("xmn2", "nmos", 0.5, 2.0, a="rst", b="nm", gate="out"),
            Mos("xmn3", "nmos", 0.3, 10.0, a="vdd", b="nm", gate="rst"),
        ]),
        Group("vdd", [
            Mos("xmp1", "pmos", 0.5, 6.0, a="vdd", b="pm", gate="out"),
            Mos("xmp2", "pmos", 0.5, 1.0, a="rst", b="pm", gate="out"),
            Mos("xmp3", "pmos", 0.5, 6.0, a="vss", b="pm", gate="rst"),
            Mos("xbuf.xmp", "pmos", 1.0, 0.13, a="vdd", b="reset_n", gate="rst"),
            Tap("ntap1", "vdd", "left"),
        ]),
    ], local_nets=["pm", "nm"])


def channel_ties(channel, x_from, x_to):
    x = x_from
    while x < x_to:
        if any(abs(x + 0.39 - other) < 0.8 for other in channel.xs["vss"]):
            x += 0.5
            continue
        place("ptap1", {"w": um(0.78), "l": um(0.78)}, x, 0.1)
        vwire(METAL1, x + 0.39, 0.6, channel.y["vss"], M1_WIDTH)
        channel.xs["vss"].append(x + 0.39)
        x += 10.0


def label(net, x, y, layer):
    text = db.DText(net, db.DTrans(snap(x), snap(y)))
    top.shapes(layout.layer(*layer)).insert(text)


def build():
    channel = Channel(1.6)
    base = channel.top + 1.6

    # pins at the left end of the channel
    x = 0.6
    for net in PINS:
        bus_y = channel.y[net]
        via1(x, bus_y)
        vwire(METAL2, x, 0.15, bus_y, M2_WIDTH)
        rect(METAL2_PIN, x - 0.15, 0.0, x + 0.15, 0.9)
        label(net, x, 0.45, METAL2_PIN)
        channel.xs[net].append(x)
        x += TRACK_PITCH

    # lower tier, left: R3, RT, ndiv transistors
    x = 3.0
    x += serpentine("rppd", RPPD_LENGTH, R3_UNITS, x, base + 0.5, "vdd", "vn", False, channel)
    r3_end = x + 2.0
    x = r3_end + BLOCK_GAP
    x += serpentine("rhigh", RHIGH_LENGTH, RT_UNITS, x, base + 0.5, "vdd", "tail", False, channel)
    x += 2.0 + BLOCK_GAP
    ndiv = ndiv_column()
    tier_top = ndiv.place(x, base, channel)
    x += ndiv.width()

    # corridor where the gate dividers' lanes come down
    ndiv_count = RH_UNITS + R1_UNITS + R2_UNITS + 2
    pdiv_count = R4_UNITS + R5_UNITS + 2
    ndiv_lanes = 5 + (1 if RH_UNITS else 0)
    pdiv_lanes = 5
    corridor_x = max(x + 1.0, r3_end + BLOCK_GAP + ndiv_count * BAR_PITCH + 1.0)
    ndiv_x0 = corridor_x - 1.25 - (ndiv_count - 1) * BAR_PITCH
    pdiv_side = corridor_x + (ndiv_lanes + pdiv_lanes) * TRACK_PITCH
    pdiv_x0 = pdiv_side + 0.75
    x = pdiv_side + 1.0

    # lower tier, right: comparator, pdiv transistors, schmitt trigger and buffer
    for column in (pair_column(), load_column(), pdiv_column(), schmitt_column()):
        tier_top = max(tier_top, column.place(x, base, channel))
        x += column.width() + BLOCK_GAP
    tier_top = max(tier_top, base + 0.5 + RHIGH_LENGTH + 2.0)

    # upper tier: the gate dividers, mirrored about the corridor
    row_y = tier_top + 2.3 + (max(ndiv_lanes, pdiv_lanes) + 1) * LANE_PITCH
    taps = {RH_UNITS: "rh"} if RH_UNITS else {}
    interleaved(RH_UNITS + R1_UNITS, R2_UNITS, taps, ndiv_x0, row_y, ("vdd", "g1", "vss"), False, channel)
    interleaved(R4_UNITS, R5_UNITS, {}, pdiv_x0, row_y, ("vdd", "g2", "vss"), True, channel)
    pdiv_end = pdiv_x0 + pdiv_count * BAR_PITCH

    # lower tier, far right: R6
    x = max(x, pdiv_end + BLOCK_GAP) + 2.0
    x += serpentine("rppd", RPPD_LENGTH, R6_UNITS, x, base + 0.5, "vp", "vss", True, channel)

    channel_ties(channel, 3.0, x)
    channel.draw()

    for net in LABELS:
        label(net, min(channel.xs[net]), channel.y[net], METAL2_TEXT)


build()
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
