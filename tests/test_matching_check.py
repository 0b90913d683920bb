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

    def finger(self, x, y, gate, kind="pmos", w=10.0, l=2.0, rotation=90, drop=0.0, drain=None):
        # active placed with its lower left corner at (x, y), the gate contacted beyond the end of
        # the poly and carried down by drop before it turns to its riser; a drain net is contacted
        # on the first diffusion and reaches its riser a track below the gate's
        cell = self.mos_cell(kind, w, l)
        turn = db.DCplxTrans(1.0, rotation, False, 0, 0)
        active = turn * db.DBox(0, 0, l + 0.68, w)
        trans = db.DCplxTrans(1.0, rotation, False, x - active.left, y - active.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

        if drain:
            contact = trans * db.DPoint(0.17, w / 2)
            self.box(CONT, contact.x - 0.08, contact.y - 0.08, contact.x + 0.08, contact.y + 0.08)
            self.box(METAL1, contact.x - 0.1, contact.y - 0.1, contact.x + 0.1, contact.y + 0.1)
            self.attach(drain, contact.x, contact.y, y - 1.0)

        poly = trans * db.DBox(0.34, -0.18, 0.34 + l, w + 0.18)
        if poly.height() > poly.width():
            contact_x, contact_y = poly.center().x, poly.bottom - 0.3
            self.box(GATPOLY, contact_x - 0.15, contact_y - 0.15, contact_x + 0.15, poly.bottom + 0.05)
        else:
            contact_x, contact_y = poly.left - 0.3, poly.center().y
            self.box(GATPOLY, contact_x - 0.15, contact_y - 0.15, poly.left + 0.05, contact_y + 0.15)
        self.box(CONT, contact_x - 0.08, contact_y - 0.08, contact_x + 0.08, contact_y + 0.08)
        self.attach(gate, contact_x, contact_y, contact_y - drop)

    def pair_row(self, order, x=0.0, y=0.0, rotations=None, other="vn"):
        # order along y: A on vp, B on the other input, D a dummy with its gate on tail, . an
        # empty slot
        nets = {"A": "vp", "B": other, "D": "tail"}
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

    def divider(self, name, order, x, y, key_kind, key_drain):
        # order along x: U a bar of the upper string, L of the lower, D a dummy on vss; the upper
        # string runs from vdd to the gate net of a key device, the lower one on to vss, and the
        # key device's drain names the divider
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
        self.finger(x, y - 9.0 - 3.0 * self.keys, f"{name}_gate", kind=key_kind, w=2.0, l=1.0, drain=key_drain)


# the brown-out pair's row, in the reset pair's column below it, and the start of a row that
# holds both pairs
BOD_Y = -30.0
ROW_Y = -60.0


def dividers(layout, ndiv="DUUULLD", pdiv="DUULD", bdiv="DUUULLD", skip=()):
    # the brown-out divider in a row of its own, so that its bars' tracks stay clear of the key
    # devices' tracks under the other two
    for name, order, x, y, kind, drain in (("ndiv", ndiv, 30.0, 40.0, "nmos", "vn"),
                                           ("pdiv", pdiv, 60.0, 40.0, "pmos", "vp"),
                                           ("bdiv", bdiv, 30.0, 80.0, "nmos", "vb")):
        if name not in skip:
            layout.divider(name, order, x, y, kind, drain)
    return layout


def core(order="DABBAD", bod_order="DABBAD", ndiv="DUUULLD", pdiv="DUULD", bdiv="DUUULLD", bod_options=None,
         **pair_options):
    layout = Core()
    layout.pair_row(order, **pair_options)
    layout.pair_row(bod_order, y=BOD_Y, other="vb", **(bod_options or {}))
    return dividers(layout, ndiv, pdiv, bdiv)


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
    assert "pair row along y: dummy vp vn vn vp dummy" in stderr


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
    layout.pair_row("DABBAD", y=BOD_Y, other="vb")
    figures, stderr = measure(tmp_path, dividers(layout))
    assert "pair row along x" in stderr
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
    layout.pair_row("DABBAD", y=BOD_Y, other="vb")
    figures, _ = measure(tmp_path, dividers(layout))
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


# brown-out pair, which shares vp with the input pair

def test_bod_pair_aabb_gives_twice_the_pitch(tmp_path):
    figures, stderr = measure(tmp_path, core(bod_order="DAABBD"))
    assert figures["bod_pair_centroid_um"] == 6.76
    assert figures["pair_centroid_um"] == 0
    assert "bod_pair row along y: dummy vp vp vb vb dummy" in stderr


def test_bod_abba_row_is_common_centroid(tmp_path):
    figures, stderr = measure(tmp_path, core())
    assert figures["bod_pair_centroid_um"] == 0
    assert figures["bod_pair_dummies"] == 1
    assert figures["bod_pair_rotation"] == 1
    assert "bod_pair row along y: dummy vp vb vb vp dummy" in stderr


@pytest.mark.parametrize("order, pitches", [
    ("DBAABD", 0),
    ("DBBAAD", 2),
    ("DABABD", 1),
])
def test_bod_order_sets_the_centroid(tmp_path, order, pitches):
    figures, _ = measure(tmp_path, core(bod_order=order))
    assert figures["bod_pair_centroid_um"] == pytest.approx(pitches * PITCH, abs=5e-4)
    assert figures["pair_centroid_um"] == 0


@pytest.mark.parametrize("order", ["ABBAD", "DABBA", "DABBA.D"])
def test_bod_missing_dummy(tmp_path, order):
    figures, _ = measure(tmp_path, core(bod_order=order))
    assert figures["bod_pair_dummies"] == 0
    assert figures["pair_dummies"] == 1


def test_bod_mixed_rotation(tmp_path):
    figures, _ = measure(tmp_path, core(bod_options={"rotations": [90, 90, 90, 270, 90, 90]}))
    assert figures["bod_pair_rotation"] == 0
    assert figures["pair_rotation"] == 1


@pytest.mark.parametrize("bod_order, pitches", [("DABBAD", 0), ("DAABBD", 2)])
def test_pairs_in_one_row(tmp_path, bod_order, pitches):
    # the brown-out pair continues the input pair's row, each between its own dummies, both
    # below the dividers' tracks
    layout = Core()
    layout.pair_row("DABBAD", y=ROW_Y)
    layout.pair_row(bod_order, y=ROW_Y + 6 * PITCH, other="vb")
    figures, _ = measure(tmp_path, dividers(layout))
    assert figures["pair_centroid_um"] == 0
    assert figures["bod_pair_centroid_um"] == pytest.approx(pitches * PITCH, abs=5e-4)
    assert figures["pair_dummies"] == 1
    assert figures["bod_pair_dummies"] == 1


def test_other_pair_is_no_dummy(tmp_path):
    # the two pairs abut with no dummy between them
    layout = Core()
    layout.pair_row("DABBA", y=ROW_Y)
    layout.pair_row("ABBAD", y=ROW_Y + 5 * PITCH, other="vb")
    figures, _ = measure(tmp_path, dividers(layout))
    assert figures["pair_centroid_um"] == 0
    assert figures["bod_pair_centroid_um"] == 0
    assert figures["pair_dummies"] == 0
    assert figures["bod_pair_dummies"] == 0


def test_bod_missing_finger_fails(tmp_path):
    code, figures, stderr = run(core(bod_order="DAABAD").finish(tmp_path / "core.gds"))
    assert code != 0 and not figures
    assert "bod_pair have the gate on vb, two or more needed" in stderr


def test_unlabelled_brownout_input_fails(tmp_path):
    layout = core()
    layout.risers["vb_unlabelled"] = layout.risers.pop("vb")
    code, figures, stderr = run(layout.finish(tmp_path / "core.gds"))
    assert code != 0 and not figures
    assert "no net is labelled vb" in stderr


# gate dividers

@pytest.mark.parametrize("ndiv, pdiv, ndiv_pitches, pdiv_pitches", [
    ("DUUULLD", "DUULD", 2.5, 1.5),         # strings side by side: slot means 1 and 3.5, 1.5 and 3
    ("DULLUD", "DUULUUD", 0.0, 0.0),        # ULLU and UULUU about one centre
    ("DUULULUD", "DLUUD", 0.75, 1.5),       # slot means 3.25 and 4, 2.5 and 1
])
def test_divider_centroids(tmp_path, ndiv, pdiv, ndiv_pitches, pdiv_pitches):
    figures, _ = measure(tmp_path, core(ndiv=ndiv, pdiv=pdiv, bdiv=ndiv))
    assert figures["bdiv_divider_centroid_um"] == figures["ndiv_divider_centroid_um"]
    assert figures["ndiv_divider_centroid_um"] == pytest.approx(ndiv_pitches * BAR_PITCH, abs=5e-4)
    assert figures["pdiv_divider_centroid_um"] == pytest.approx(pdiv_pitches * BAR_PITCH, abs=5e-4)
    assert figures["ndiv_upper_units"] == ndiv.count("U")
    assert figures["ndiv_lower_units"] == ndiv.count("L")
    assert figures["pdiv_upper_units"] == pdiv.count("U")
    assert figures["pdiv_lower_units"] == pdiv.count("L")


def test_divider_without_key_device_fails(tmp_path):
    layout = Core()
    layout.pair_row("DABBAD")
    layout.pair_row("DABBAD", y=BOD_Y, other="vb")
    dividers(layout, skip=["pdiv"])
    code, figures, stderr = run(layout.finish(tmp_path / "core.gds"))
    assert code != 0 and not figures
    assert "no net is labelled" not in stderr
    assert "no rhigh chain" in stderr and "pdiv" in stderr


@pytest.mark.parametrize("bdiv, pitches", [
    ("DUUULLLD", 3.0),     # strings side by side: slot means 2 and 5
    ("DUULLUUD", 0.0),     # UULLUU about one centre
    ("DULUUULD", 0.75),    # slot means 3.25 and 4
])
def test_bdiv_centroid(tmp_path, bdiv, pitches):
    figures, _ = measure(tmp_path, core(bdiv=bdiv))
    assert figures["bdiv_divider_centroid_um"] == pytest.approx(pitches * BAR_PITCH, abs=5e-4)
    assert figures["bdiv_upper_units"] == bdiv.count("U")
    assert figures["bdiv_lower_units"] == bdiv.count("L")
    assert figures["ndiv_divider_centroid_um"] == pytest.approx(2.5 * BAR_PITCH, abs=5e-4)


def test_bdiv_told_from_ndiv_by_the_drain(tmp_path):
    # both key devices are nmos; with M3's drain on vn the two dividers can't be told apart
    layout = Core()
    layout.pair_row("DABBAD")
    layout.pair_row("DABBAD", y=BOD_Y, other="vb")
    dividers(layout, skip=["bdiv"])
    layout.divider("bdiv", "DUUULLD", 30.0, 80.0, "nmos", "vn")
    code, figures, stderr = run(layout.finish(tmp_path / "core.gds"))
    assert code != 0 and not figures
    assert "two rhigh chains" in stderr and "ndiv" in stderr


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
