from pathlib import Path

import klayout.db as db
import pytest

from gds_cases import run_check

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "matching_check.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
POLYRES = (128, 0)

# the pair's 10/2 um fingers, rotated and stacked as layout/okepor_layout.py stacks them
PITCH = 3.38
BAR_PITCH = 0.86
BAR_LENGTH = 10.0


class Core:
    """Plain boxes on the layers that the check reads, in place of the kit's PCells: a MOS cell is
    Activ crossed by GatPoly (with pSD for a PMOS), a bar is PolyRes with nSD and a GatPoly head
    with Cont and Metal1 at each end. Every net is a Metal1 riser at the left, reached from each
    terminal through Via1 and a Metal2 track of its own, and labelled on Metal2."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("okepor")
        self.cells = {}
        self.risers = {}
        self.above = {}
        self.below = {}
        self.keys = 0

    def box(self, layer, x1, y1, x2, y2, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def attach(self, net, x, y, level):
        if net not in self.risers:
            self.risers[net] = [-5.0 - len(self.risers) * 0.6, []]
        riser_x, levels = self.risers[net]
        if level != y:
            self.box(METAL1, x - 0.1, min(y, level), x + 0.1, max(y, level))
        self.via1(x, level)
        self.box(METAL2, riser_x - 0.15, level - 0.15, x + 0.15, level + 0.15)
        self.via1(riser_x, level)
        levels.append(level)

    def finish(self, path):
        for net, (riser_x, levels) in self.risers.items():
            self.box(METAL1, riser_x - 0.1, min(levels) - 0.1, riser_x + 0.1, max(levels) + 0.1)
            text = db.DText(net, db.DTrans(riser_x, levels[0]))
            self.top.shapes(self.layout.layer(*METAL2_TEXT)).insert(text)
        self.layout.write(str(path))
        return path

    # devices

    def mos_cell(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.cells:
            cell = self.layout.create_cell(f"{kind}${len(self.cells)}")
            self.box(ACTIV, 0, 0, l + 0.68, w, cell)
            self.box(GATPOLY, 0.34, -0.18, 0.34 + l, w + 0.18, cell)
            if kind == "pmos":
                self.box(PSD, -0.18, -0.3, l + 0.86, w + 0.3, cell)
            self.cells[key] = cell
        return self.cells[key]

    def finger(self, x, y, gate, kind="pmos", w=10.0, l=2.0, rotation=90, drop=0.0):
        # active placed with its lower left corner at (x, y), the gate contacted beyond the end of
        # the poly and carried down by drop before it turns to its riser
        cell = self.mos_cell(kind, w, l)
        turn = db.DCplxTrans(1.0, rotation, False, 0, 0)
        active = turn * db.DBox(0, 0, l + 0.68, w)
        trans = db.DCplxTrans(1.0, rotation, False, x - active.left, y - active.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

        poly = trans * db.DBox(0.34, -0.18, 0.34 + l, w + 0.18)
        if poly.height() > poly.width():
            contact_x, contact_y = poly.center().x, poly.bottom - 0.3
            self.box(GATPOLY, contact_x - 0.15, contact_y - 0.15, contact_x + 0.15, poly.bottom + 0.05)
        else:
            contact_x, contact_y = poly.left - 0.3, poly.center().y
            self.box(GATPOLY, contact_x - 0.15, contact_y - 0.15, poly.left + 0.05, contact_y + 0.15)
        self.box(CONT, contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
        self.attach(gate, contact_x, contact_y, contact_y - drop)

    def pair_row(self, order, x=0.0, y=0.0, rotations=None):
        # order along y: A on vp, B on vn, D a dummy with its gate on tail, . an empty slot
        nets = {"A": "vp", "B": "vn", "D": "tail"}
        for slot, letter in enumerate(order):
            if letter == ".":
                continue
            rotation = rotations[slot] if rotations else 90
            self.finger(x, y + slot * PITCH, nets[letter], rotation=rotation)

    def bar_cell(self):
        if "bar" not in self.cells:
            cell = self.layout.create_cell("rhigh")
            self.box(POLYRES, 0, 0, 0.5, BAR_LENGTH, cell)
            self.box(NSD, -0.18, -0.61, 0.68, BAR_LENGTH + 0.61, cell)
            for bottom in (-0.43, BAR_LENGTH):
                self.box(GATPOLY, 0, bottom, 0.5, bottom + 0.43, cell)
                self.box(CONT, 0.17, bottom + 0.135, 0.33, bottom + 0.295, cell)
                self.box(METAL1, 0.02, bottom + 0.02, 0.48, bottom + 0.41, cell)
            self.cells["bar"] = cell
        return self.cells["bar"]

    def bar(self, x, y, low_net, high_net):
        # every head reaches its riser on a Metal2 track of its own, below or above the row
        self.top.insert(db.DCellInstArray(self.bar_cell().cell_index(), db.DTrans(x, y)))
        below, above = self.below.get(y, 0), self.above.get(y, 0)
        self.attach(low_net, x + 0.25, y - 0.215, y - 1.0 - below * 0.6)
        self.attach(high_net, x + 0.25, y + BAR_LENGTH + 0.215, y + BAR_LENGTH + 1.0 + above * 0.6)
        self.below[y], self.above[y] = below + 1, above + 1

    def divider(self, name, order, x, y, key_kind):
        # order along x: U a bar of the upper string, L of the lower, D a dummy on vss; the upper
        # string runs from vdd to the gate net of a key device, the lower one on to vss
        uppers = order.count("U")
        lowers = order.count("L")
        nets = (["vdd"] + [f"{name}_upper_{index}" for index in range(1, uppers)] + [f"{name}_gate"]
                + [f"{name}_lower_{index}" for index in range(1, lowers)] + ["vss"])
        upper_slots = [slot for slot, letter in enumerate(order) if letter == "U"]
        lower_slots = [slot for slot, letter in enumerate(order) if letter == "L"]
        for link, slot in enumerate(upper_slots + lower_slots):
            self.bar(x + slot * BAR_PITCH, y, nets[link], nets[link + 1])
        for slot, letter in enumerate(order):
            if letter == "D":
                self.bar(x + slot * BAR_PITCH, y, "vss", "vss")
        # key devices of both dividers in one place would share their gate tracks
        self.keys += 1
        self.finger(x, y - 9.0 - 3.0 * self.keys, f"{name}_gate", kind=key_kind, w=2.0, l=1.0)


def core(order="DABBAD", ndiv="DUUULLD", pdiv="DUULD", **pair_options):
    layout = Core()
    layout.pair_row(order, **pair_options)
    layout.divider("ndiv", ndiv, 30.0, 40.0, "nmos")
    layout.divider("pdiv", pdiv, 60.0, 40.0, "pmos")
    return layout


def run(path, top="okepor"):
    return run_check(SCRIPT, path, top)


def measure(tmp_path, layout):
    code, figures, stderr = run(layout.finish(tmp_path / "core.gds"))
    assert code == 0, stderr
    return figures, stderr


# input pair

def test_abba_row_is_common_centroid(tmp_path):
    figures, stderr = measure(tmp_path, core())
    assert figures["pair_centroid_um"] == 0
    assert figures["pair_dummies"] == 1
    assert figures["pair_rotation"] == 1
    assert "row along y: dummy vp vn vn vp dummy" in stderr


@pytest.mark.parametrize("order, pitches", [
    ("DBAABD", 0),   # vp and vn swapped, still common centroid
    ("DAABBD", 2),   # AABB: centroids two slots apart
    ("DBBAAD", 2),
    ("DABABD", 1),   # interdigitated: one slot apart
])
def test_order_sets_the_centroid(tmp_path, order, pitches):
    figures, _ = measure(tmp_path, core(order))
    assert figures["pair_centroid_um"] == pytest.approx(pitches * PITCH, abs=5e-4)
    assert figures["pair_dummies"] == 1


def test_aabb_row_gives_twice_the_pitch(tmp_path):
    figures, _ = measure(tmp_path, core("DAABBD"))
    assert figures["pair_centroid_um"] == 6.76


def test_row_along_x(tmp_path):
    # the same ABBA order drawn in a row along x, fingers unrotated
    layout = Core()
    for slot, (letter, net) in enumerate(zip("DABBAD", ["tail", "vp", "vn", "vn", "vp", "tail"])):
        layout.finger(slot * 4.0, 0.0, net, rotation=0, drop=1.0 + slot * 0.6)
    layout.divider("ndiv", "DUUULLD", 30.0, 40.0, "nmos")
    layout.divider("pdiv", "DUULD", 60.0, 40.0, "pmos")
    figures, stderr = measure(tmp_path, layout)
    assert "row along x" in stderr
    assert figures["pair_centroid_um"] == 0
    assert figures["pair_dummies"] == 1


def test_mixed_rotation(tmp_path):
    # one finger turned the other way round in the same slot
    figures, _ = measure(tmp_path, core(rotations=[90, 90, 270, 90, 90, 90]))
    assert figures["pair_rotation"] == 0
    assert figures["pair_centroid_um"] == 0


def test_dummy_rotation_counts(tmp_path):
    figures, _ = measure(tmp_path, core(rotations=[270, 90, 90, 90, 90, 90]))
    assert figures["pair_rotation"] == 0


@pytest.mark.parametrize("order", ["ABBAD", "DABBA", "ABBA", "DABBA.D"])
def test_missing_dummy(tmp_path, order):
    # no dummy at one end, or one two slots away
    figures, _ = measure(tmp_path, core(order))
    assert figures["pair_dummies"] == 0
    assert figures["pair_centroid_um"] == 0


def test_dummy_of_another_size(tmp_path):
    layout = Core()
    layout.pair_row("ABBA", y=PITCH)
    layout.finger(0.0, 0.0, "tail", w=10.0, l=1.0)
    layout.finger(0.0, 5 * PITCH, "tail")
    layout.divider("ndiv", "DUUULLD", 30.0, 40.0, "nmos")
    layout.divider("pdiv", "DUULD", 60.0, 40.0, "pmos")
    figures, _ = measure(tmp_path, layout)
    assert figures["pair_dummies"] == 0


@pytest.mark.parametrize("order", ["DABBD", "DABD", "DBABD"])
def test_missing_finger_fails(tmp_path, order):
    code, figures, stderr = run(core(order).finish(tmp_path / "core.gds"))
    assert code != 0 and not figures
    assert "two or more needed" in stderr


def test_unlabelled_input_fails(tmp_path):
    layout = core()
    layout.risers["vn_unlabelled"] = layout.risers.pop("vn")
    code, figures, stderr = run(layout.finish(tmp_path / "core.gds"))
    assert code != 0 and not figures
    assert "no net is labelled vn" in stderr


# gate dividers

@pytest.mark.parametrize("ndiv, pdiv, ndiv_pitches, pdiv_pitches", [
    ("DUUULLD", "DUULD", 2.5, 1.5),         # strings side by side: slot means 1 and 3.5, 1.5 and 3
    ("DULLUD", "DUULUUD", 0.0, 0.0),        # ULLU and UULUU about one centre
    ("DUULULUD", "DLUUD", 0.75, 1.5),       # slot means 3.25 and 4, 2.5 and 1
])
def test_divider_centroids(tmp_path, ndiv, pdiv, ndiv_pitches, pdiv_pitches):
    figures, _ = measure(tmp_path, core(ndiv=ndiv, pdiv=pdiv))
    assert figures["ndiv_divider_centroid_um"] == pytest.approx(ndiv_pitches * BAR_PITCH, abs=5e-4)
    assert figures["pdiv_divider_centroid_um"] == pytest.approx(pdiv_pitches * BAR_PITCH, abs=5e-4)
    assert figures["ndiv_upper_units"] == ndiv.count("U")
    assert figures["ndiv_lower_units"] == ndiv.count("L")
    assert figures["pdiv_upper_units"] == pdiv.count("U")
    assert figures["pdiv_lower_units"] == pdiv.count("L")


def test_divider_without_key_device_fails(tmp_path):
    layout = Core()
    layout.pair_row("DABBAD")
    layout.divider("ndiv", "DUUULLD", 30.0, 40.0, "nmos")
    code, figures, stderr = run(layout.finish(tmp_path / "core.gds"))
    assert code != 0 and not figures
    assert "no net is labelled" not in stderr
    assert "no rhigh chain" in stderr and "pdiv" in stderr


# files

def test_missing_file_fails(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.gds")
    assert code != 0 and not figures
    assert "no such file" in stderr


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, damage):
    garbled = core().finish(tmp_path / "garbled.gds")
    if damage == "text":
        garbled.write_text("this is not a layout\n")
    else:
        garbled.write_bytes(garbled.read_bytes()[:200])
    code, figures, stderr = run(garbled)
    assert code != 0 and not figures
    assert "cannot read" in stderr


def test_missing_top_cell_fails(tmp_path):
    code, figures, stderr = run(core().finish(tmp_path / "core.gds"), top="other")
    assert code != 0 and not figures
    assert "no cell named other" in stderr
