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
R7_UNITS = 58
RB_UNITS = 2
R8_UNITS = 38
R9_UNITS = 32
RT_UNITS = 27

# key device stacks as (devices, w, l), which must equal the netlists
M1_STACK = (8, 2, 8.75)
M2_STACK = (4, 1.4, 7.5)
M3_STACK = (8, 1.5, 8.75)

RHIGH_LENGTH = 40.0
# rhigh unit of the brown-out gate divider, which may differ from the others
BDIV_LENGTH = 40.0
RPPD_LENGTH = 100.0
BAR_WIDTH = 0.5

# hysteresis switch gate, high while reset is asserted
HYSTERESIS_GATE = "rst"

# input pair between its end dummies, A B B A, as finger, drain, gate
PAIR_ROW = (("xmp1a", "left", "inp"), ("xmp2a", "right", "inn"), ("xmp2b", "right", "inn"), ("xmp1b", "left", "inp"))

# nets of the two comparators, one drawing for both
RESET = {"inp": "vp", "inn": "vn", "tail": "tail", "left": "left", "right": "right", "mirror": "mirror", "out": "out"}
BROWNOUT = {"inp": "vp", "inn": "vb", "tail": "btail", "left": "bleft", "right": "bright", "mirror": "bmirror",
            "out": "bout"}

OUTPUT = os.environ.get("OKEPOR_GDS", "build/gds/okepor.gds")

GRID = 0.005
# bars 0.86 um apart share their pSD, EXTBlock and SalBlock; 1 um left notches
# in all three (pSD.b, EXTB.b, Sal.b)
BAR_PITCH = 0.86
TRACK_PITCH = 0.6
BUS_PITCH = 0.6
# least gap between two buses on one track, via pads 0.21 um apart (M1.b)
BUS_GAP = 0.5
LANE_PITCH = 0.7
M1_WIDTH = 0.2
M2_WIDTH = 0.3
GROUP_GAP = 3.0
BLOCK_GAP = 1.0
# EXTBlock of the rppd rows to their neighbours, over the 0.31 um of EXTB.b and EXTB.c
ROW_GAP = 0.5

# bottom channel and the band under the gate dividers, in tracks
CHANNEL_Y = 0.45
CHANNEL_TRACKS = 9
RPPD_TRACKS = 5
BAND_TRACKS = 4

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
NWELL = (31, 0)

PINS = ["vss", "vdd", "reset_n", "por"]
BROWNOUT_PINS = ["bod_n"]
LABELS = ["vn", "vp", "out", "rst", "vb", "bout", "bod"]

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


# horizontal Metal1 buses fed by Metal2 drops from above and below

class Channel:
    def __init__(self, name, first, step, leading, taps=(), rails=("vss", "vdd")):
        self.name, self.first, self.step = name, first, step
        self.leading, self.taps, self.rails = list(leading), list(taps), list(rails)
        self.drops = []
        self.y = {}

    def drop(self, net, x, y):
        self.drops.append((net, x, y))

    def spans(self):
        ends = {}
        for net, x, _ in self.drops:
            ends.setdefault(net, []).append(x)
        spans = {}
        for net, xs in ends.items():
            # a bus with one drop still needs the Metal1 area of M1.d
            left = min(min(xs), max(xs) - 0.3)
            spans[net] = (left, max(max(xs), left + 0.6))
        return spans

    def assign(self, tracks):
        # the leading nets take the first tracks, the rest share tracks
        # wherever their buses leave a bus pitch between them; a net that is
        # neither tap nor rail never takes a tap's track or the one beside it
        spans = self.spans()
        quiet = self.taps + self.rails
        order = [net for net in self.leading if net in spans]
        order += sorted((net for net in spans if net not in order), key=lambda net: spans[net])
        used = []
        floor = 0
        for net in order:
            left, right = spans[net]
            start = 0 if net in quiet else floor
            for index in range(start, len(used)):
                if all(right + BUS_GAP <= low or left >= high + BUS_GAP for low, high in used[index]):
                    used[index].append((left, right))
                    break
            else:
                index = len(used)
                used.append([(left, right)])
            self.y[net] = self.first + index * self.step
            if net in self.taps:
                floor = max(floor, index + 2)
        if len(used) > tracks:
            raise RuntimeError(f"{self.name} needs {len(used)} tracks, {tracks} are reserved")
        return spans

    def track(self, net):
        return round((self.y[net] - self.first) / self.step)

    def check(self):
        reach = [(net, x, min(y, self.y[net]), max(y, self.y[net])) for net, x, y in self.drops]
        for index, (net, x, low, high) in enumerate(reach):
            for other, other_x, other_low, other_high in reach[index + 1:]:
                if other != net and abs(x - other_x) < 0.55 and low < other_high + 0.55 and other_low < high + 0.55:
                    raise RuntimeError(f"{self.name}: drops of {net} and {other} meet at x = {x:.2f}")

    def shielded(self, spans):
        # the extraction couples facing edges up to 8 um apart, so a free
        # track is no screen; a rail's bus must run between a tap's bus and
        # every switching bus along it
        quiet = self.taps + self.rails
        for tap in self.taps:
            if tap not in spans:
                continue
            for net, (left, right) in spans.items():
                low, high = max(left, spans[tap][0]), min(right, spans[tap][1])
                if net in quiet or low >= high:
                    continue
                below, above = sorted((self.track(tap), self.track(net)))
                if not any(below < self.track(rail) < above and spans[rail][0] <= low and spans[rail][1] >= high
                           for rail in self.rails if rail in spans):
                    raise RuntimeError(f"{self.name}: bus {net} runs beside tap {tap} from x = {low:.2f} "
                                       f"to {high:.2f} without a rail between them")

    def draw(self, tracks):
        spans = self.assign(tracks)
        self.check()
        self.shielded(spans)
        for net, x, y in self.drops:
            vwire(METAL2, x, self.y[net], y, M2_WIDTH)
            via1(x, self.y[net])
        for net, (left, right) in spans.items():
            hwire(METAL1, self.y[net], left, right, M1_WIDTH)
        return spans


# lanes that carry a row's top taps out to its side

def lanes(taps, side, direction, first, channel):
    # the tap nearest the side takes the lane nearest the row, so no lane
    # crosses another tap's riser
    order = sorted(taps, key=lambda tap: abs(side - tap[1]))
    for index, (net, x, y) in enumerate(order):
        lane_y = first + index * LANE_PITCH
        lane_x = side + direction * index * TRACK_PITCH
        vwire(METAL2, x, y, lane_y, M2_WIDTH)
        hwire(METAL2, lane_y, x, lane_x, M2_WIDTH)
        channel.drop(net, lane_x, lane_y)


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
        lanes([(end_net, cx(units), end_y)], side, direction, y0 + length + 1.0, channel)
    return count * BAR_PITCH


def top_taps(first_units, second_units, taps):
    junction_top = first_units % 2 == 1
    end_top = junction_top == (second_units % 2 == 0)
    return int(junction_top) + int(end_top) + sum(1 for k in taps if k % 2)


def interleaved(first_units, second_units, taps, x0, y0, nets, mirrored, band, length=RHIGH_LENGTH):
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

    # bottom taps drop straight onto the band, top taps reach it down the lanes
    for net, x, y in edge_taps["bottom"]:
        band.drop(net, x, y)
    direction = -1 if mirrored else 1
    side = cx(count - 1) + direction * 1.0
    lanes(edge_taps["top"], side, direction, y0 + length + 2.3, band)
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


# local_nets keep a track with no drop, jumpers join diffusions on Metal1
# beside the devices, spines join the gates of a stack on Metal2 over their
# contacts and rise to the band, rising nets take their track up to the band
# as well as down to the channel, and the nets in order take a side's first
# tracks in that order, the rest following by first use
class Column:
    def __init__(self, groups, local_nets=(), jumpers=(), spines=(), rising=(), order=()):
        self.groups = groups
        self.local_nets = set(local_nets)
        self.jumpers = set(jumpers)
        self.spines = set(spines)
        self.rising = set(rising)
        self.order = list(order)
        self.tracks = {"left": {}, "right": {}}
        self.joins = {}
        self.gates = {}
        self.x_device = None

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
                    if item_side != side or net is None or net in found:
                        continue
                    if net in self.jumpers or net in self.spines:
                        continue
                    found.append(net)
        first = [net for net in self.order if net in found]
        return first + [net for net in found if net not in first]

    def footprint(self):
        left = len(self.nets("left")) * TRACK_PITCH + 1.0
        right = len(self.nets("right")) * TRACK_PITCH + 1.0
        return left, right

    def place(self, x, y, channel, band):
        left_room, _ = self.footprint()
        x_device = x + left_room
        self.x_device = x_device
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
                if net in self.rising:
                    band.drop(net, tx, max(ys))
                vwire(METAL2, tx, min(ys), max(ys), M2_WIDTH)

        for (side, net), points in self.joins.items():
            xs = [point[0] for point in points]
            jx = max(xs) if side == "right" else min(xs)
            ys = [point[1] for point in points]
            vwire(METAL1, jx, min(ys), max(ys), M1_WIDTH)
            for px, py in points:
                hwire(METAL1, py, px, jx, M1_WIDTH)

        for net, points in self.gates.items():
            gx = points[0][0]
            ys = [point[1] for point in points]
            for px, py in points:
                # the contact and via pads alone hold 0.084 um2 of Metal1 (M1.d)
                rect(METAL1, px - 0.25, py - 0.145, px + 0.25, py + 0.145)
                via1(px, py)
            vwire(METAL2, gx, min(ys), max(ys), M2_WIDTH)
            band.drop(net, gx, max(ys))
        return cursor

    def stub(self, side, net, x, y):
        if net in self.jumpers:
            self.joins.setdefault((side, net), []).append((x, y))
            return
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
        if item.gate in self.spines:
            self.gates.setdefault(item.gate, []).append((gate_x, y - 0.32))
        else:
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
    ], local_nets=["rh"], jumpers=joints, spines=["g1"], rising=["rh"])


# the NOR stands on M3 and shares xmb's NWell; its series node takes a track
# of its own, as a jumper beside its short devices would pass within M1.b of
# their gate contacts. vb's track runs between vss and vdd, the upper tie
# puts vss between the g3 spine and bod_n's track, and xmb stands above the
# NOR so that rb rises clear of the nor track; each keeps a switching net off
# a high-impedance one.
def bdiv_column():
    devices, joints = stack("m3", "nmos", M3_STACK, "vb", "vss", "g3")
    return Column([
        Group(None, [Tap("ptap1", "vss", "left")] + devices + [
            Tap("ptap1", "vss", "right"),
            Mos("xmna", "nmos", 0.5, 0.13, a="vss", b="bod_n", gate="bod"),
            Mos("xmnb", "nmos", 0.5, 0.13, a="vss", b="bod_n", gate="rst"),
        ]),
        Group("vdd", [
            Mos("xmpa", "pmos", 2.0, 0.13, a="vdd", b="nor", gate="bod"),
            Mos("xmpb", "pmos", 2.0, 0.13, a="bod_n", b="nor", gate="rst"),
            Mos("xmb", "pmos", 2.0, 0.5, a="vdd", b="rb", gate="bod"),
            Tap("ntap1", "vdd", "left"),
        ]),
    ], local_nets=["rb", "nor"], jumpers=joints, spines=["g3"], rising=["rb"], order=["vss", "vb", "vdd"])


def pair_group(nets, row):
    def half(name, drain, gate):
        return Mos(name, "pmos", 10.0, 2.0, a=nets["tail"], b=nets[drain], gate=nets[gate] if gate else None,
                   rotated=True)
    tail = nets["tail"]
    return Group(tail, [Tap("ntap1", tail, "right"), half("xmpd1", "tail", None)]
                 + [half(*finger) for finger in row]
                 + [half("xmpd2", "tail", None), Tap("ntap1", tail, "right")])


def pair_column(nets, row):
    return Column([pair_group(nets, row)])


def load_column(nets):
    def load(name, drain, gate):
        return Mos(name, "nmos", 1.0, 8.0, a="vss", b=nets[drain], gate=nets[gate], gate_side="right")
    def mirror(name, drain):
        return Mos(name, "pmos", 4.0, 4.0, a="vdd", b=nets[drain], gate=nets["mirror"], gate_side="right")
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
    ], local_nets=[nets["mirror"]], rising=["vss", "vdd"])


def pdiv_group():
    devices, joints = stack("m2", "pmos", M2_STACK, "vp", "vdd", "g2")
    return Group("vdd", [Tap("ntap1", "vdd", "left")] + devices), joints


def schmitt(source, output, pm, nm):
    nmos = [
        Mos("xmn1", "nmos", 0.3, 10.0, a="vss", b=nm, gate=source),
        Mos("xmn2", "nmos", 0.5, 2.0, a=output, b=nm, gate=source),
        Mos("xmn3", "nmos", 0.3, 10.0, a="vdd", b=nm, gate=output),
    ]
    pmos = [
        Mos("xmp1", "pmos", 0.5, 6.0, a="vdd", b=pm, gate=source),
        Mos("xmp2", "pmos", 0.5, 1.0, a=output, b=pm, gate=source),
        Mos("xmp3", "pmos", 0.5, 6.0, a="vss", b=pm, gate=output),
    ]
    return nmos, pmos


def inverter(name, source, output, gate_side):
    return (Mos(f"{name}.xmn", "nmos", 0.5, 0.13, a="vss", b=output, gate=source, gate_side=gate_side),
            Mos(f"{name}.xmp", "pmos", 1.0, 0.13, a="vdd", b=output, gate=source, gate_side=gate_side))


# M2 sits on top of the Schmitt trigger and the buffers. The short devices
# stay outside the spans of the pm and nm jumpers, whose Metal1 would cross
# their drain stubs. vp drops between the vss and vdd tracks, away from out
# and from the comparator's mirror track beside the column.
def schmitt_column():
    m2, joints = pdiv_group()
    nmos, pmos = schmitt("out", "rst", "pm", "nm")
    buf = inverter("xbuf", "rst", "reset_n", "left")
    # the por inverter's gate shares reset_n's drain track
    por = inverter("xpor", "reset_n", "por", "right")
    return Column([
        Group(None, [Tap("ptap1", "vss", "left"), por[0], buf[0]] + nmos),
        Group("vdd", pmos + [buf[1], por[1], Tap("ntap1", "vdd", "left")]),
        m2,
    ], jumpers=["pm", "nm"] + joints, spines=["g2"], order=["rst", "out", "vss", "vp", "vdd"])


# the brown-out Schmitt trigger stands on the brown-out pair
def brownout_comparator_column():
    nmos, pmos = schmitt("bout", "bod", "bpm", "bnm")
    return Column([
        pair_group(BROWNOUT, PAIR_ROW),
        Group(None, [Tap("ptap1", "vss", "left")] + nmos),
        Group("vdd", pmos + [Tap("ntap1", "vdd", "left")]),
    ], jumpers=["bpm", "bnm"])


def label(net, x, y, layer):
    text = db.DText(net, db.DTrans(snap(x), snap(y)))
    top.shapes(layout.layer(*layer)).insert(text)


def lane_room(units):
    # a row with an odd count ends at its top, and a lane carries that end
    # down its side
    return 1.5 if units % 2 else 0.0


def build():
    # the dividers' taps run along the bottom edge, vss keeps rst off them
    # and vdd keeps it off the heads of R7 and R3
    channel = Channel("channel", CHANNEL_Y, BUS_PITCH, ["vn", "vb", "vp", "vss", "rst", "vdd"], ["vn", "vb", "vp"])
    base = CHANNEL_Y + (CHANNEL_TRACKS - 1) * BUS_PITCH + 1.0

    # the rppd rows stand on the channel's first tracks; the gate dividers'
    # top lanes end level with their tops
    rppd_y = CHANNEL_Y + (RPPD_TRACKS - 1) * BUS_PITCH + 0.8
    row_y = rppd_y + RPPD_LENGTH - RHIGH_LENGTH - 2.6
    band = Channel("band", row_y - 2.3, -BUS_PITCH, ["vss", "vdd", "rh"])
    band_floor = row_y - 2.3 - (BAND_TRACKS - 1) * BUS_PITCH - 1.0

    # brown-out half at the left, the reset half's mirror image: the loads,
    # the pair under the Schmitt trigger, RT, and M3 under the NOR from the
    # left edge to R7
    bod_band = Channel("brown-out band", 0.0, -BUS_PITCH, ["vss", "vdd", "rb"])
    x = 0.2
    bod_top = 0.0
    for column in (load_column(BROWNOUT), brownout_comparator_column()):
        bod_top = max(bod_top, column.place(x, base, channel, bod_band))
        x += column.width() + BLOCK_GAP
    x += lane_room(RT_UNITS)
    x += serpentine("rhigh", RHIGH_LENGTH, RT_UNITS, x, base + 0.5, "vdd", "btail", True, channel)
    x += BLOCK_GAP
    bdiv = bdiv_column()
    bod_top = max(bod_top, bdiv.place(x, base, channel, bod_band))
    x += bdiv.width()

    # brown-out gate divider over the lower tier, its lanes at the left edge;
    # a longer unit lifts it above the rppd rows rather than into the columns
    bdiv_count = RB_UNITS + R8_UNITS + R9_UNITS + 2
    bdiv_taps = {RB_UNITS: "rb"} if RB_UNITS else {}
    bdiv_lanes = top_taps(RB_UNITS + R8_UNITS, R9_UNITS, bdiv_taps)
    bdiv_x0 = max(1.1 + (bdiv_lanes - 1) * TRACK_PITCH, x - bdiv_count * BAR_PITCH)
    bdiv_y = max(rppd_y + RPPD_LENGTH - BDIV_LENGTH - 2.6,
                 bod_top - GROUP_GAP + 1.0 + (BAND_TRACKS - 1) * BUS_PITCH + 2.3)
    bod_band.first = bdiv_y - 2.3
    interleaved(RB_UNITS + R8_UNITS, R9_UNITS, bdiv_taps, bdiv_x0, bdiv_y, ("vdd", "g3", "vss"), True, bod_band,
                BDIV_LENGTH)
    x = max(x, bdiv_x0 + bdiv_count * BAR_PITCH)

    # R7 and R3 abut at the bar pitch, mirrored about their common edge
    r7_x0 = x + ROW_GAP + 0.2 + lane_room(R7_UNITS)
    x = r7_x0 + serpentine("rppd", RPPD_LENGTH, R7_UNITS, r7_x0, rppd_y, "vdd", "vb", True, channel)
    x += serpentine("rppd", RPPD_LENGTH, R3_UNITS, x, rppd_y, "vdd", "vn", False, channel)
    rows = [(r7_x0, x)]
    middle = x + ROW_GAP + lane_room(R3_UNITS)

    # upper tier: the gate dividers, mirrored about the lanes between them
    ndiv_count = RH_UNITS + R1_UNITS + R2_UNITS + 2
    pdiv_count = R4_UNITS + R5_UNITS + 2
    taps = {RH_UNITS: "rh"} if RH_UNITS else {}
    ndiv_lanes = top_taps(RH_UNITS + R1_UNITS, R2_UNITS, taps)
    pdiv_lanes = top_taps(R4_UNITS, R5_UNITS, {})
    ndiv_x0 = middle + 0.2
    interleaved(RH_UNITS + R1_UNITS, R2_UNITS, taps, ndiv_x0, row_y, ("vdd", "g1", "vss"), False, band)
    ndiv_side = ndiv_x0 + (ndiv_count - 1) * BAR_PITCH + BAR_WIDTH / 2 + 1.0
    pdiv_side = ndiv_side + (ndiv_lanes + pdiv_lanes - 1) * TRACK_PITCH
    pdiv_x0 = pdiv_side + 1.0 - BAR_WIDTH / 2
    interleaved(R4_UNITS, R5_UNITS, {}, pdiv_x0, row_y, ("vdd", "g2", "vss"), True, band)
    upper_end = pdiv_x0 + pdiv_count * BAR_PITCH

    # lower tier: M1 and RT under the NMOS divider, the comparator, M2 and
    # the Schmitt trigger under the PMOS divider
    x = middle
    ndiv = ndiv_column()
    tier_top = ndiv.place(x, base, channel, band)
    x += ndiv.width() + BLOCK_GAP + 0.2
    x += serpentine("rhigh", RHIGH_LENGTH, RT_UNITS, x, base + 0.5, "vdd", "tail", False, channel)
    x += 1.0 + lane_room(RT_UNITS)
    schmitt = schmitt_column()
    for column in (pair_column(RESET, PAIR_ROW), load_column(RESET), schmitt):
        tier_top = max(tier_top, column.place(x, base, channel, band))
        x += column.width() + BLOCK_GAP
    if tier_top - GROUP_GAP > band_floor:
        raise RuntimeError(f"transistor columns reach {tier_top - GROUP_GAP:.2f} um, the band starts at {band_floor:.2f} um")

    # pins under the Schmitt trigger's and the NOR's devices
    for column, nets in ((schmitt, PINS), (bdiv, BROWNOUT_PINS)):
        pin_x = column.x_device + 1.0
        for net in nets:
            channel.drop(net, pin_x, 0.15)
            rect(METAL2_PIN, pin_x - 0.15, 0.0, pin_x + 0.15, 0.3)
            label(net, pin_x, 0.15, METAL2_PIN)
            pin_x += TRACK_PITCH

    # R6 at the right edge
    x = max(x - BLOCK_GAP, upper_end) + ROW_GAP + 0.2
    r6_x0 = x
    x += serpentine("rppd", RPPD_LENGTH, R6_UNITS, x, rppd_y, "vp", "vss", False, channel)
    rows.append((r6_x0, x))

    spans = channel.draw(CHANNEL_TRACKS)
    band.draw(BAND_TRACKS)
    bod_band.draw(BAND_TRACKS)
    for net, (left, right) in spans.items():
        under_rows = any(left < row_right and right > row_left - 0.2 for row_left, row_right in rows)
        if under_rows and channel.track(net) >= RPPD_TRACKS:
            raise RuntimeError(f"bus {net} passes under a resistor row above its first {RPPD_TRACKS} tracks")

    for net in LABELS:
        x = min(drop[1] for drop in channel.drops if drop[0] == net)
        label(net, x, channel.y[net], METAL2_TEXT)

    # the LEF abstract wants the lower left corner at the origin, and the
    # brown-out half's leftmost shape follows its counts
    box = top.dbbox()
    top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))


build()
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
