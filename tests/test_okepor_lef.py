import re
import subprocess
import sys
from pathlib import Path

from gds_cases import write_gds

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "okepor_lef.py"
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL3 = (30, 0)
CORE = (0, 0, 20, 10)

# vss, vdd, reset_n and por side by side at the bottom edge and bod_n apart, as drawn in the core
PIN_BOXES = {"vss": (2, 0, 2.3, 0.3), "vdd": (3, 0, 3.3, 0.3), "reset_n": (4, 0, 4.3, 0.3),
             "por": (5, 0, 5.3, 0.3), "bod_n": (15, 0, 15.3, 0.3)}


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def core_shapes(extra=None):
    shapes = {
        METAL1: [CORE],
        METAL2: [(box[0], box[1], box[2], 2) for box in PIN_BOXES.values()] + [(10, 5, 12, 6)],
        METAL2_PIN: list(PIN_BOXES.values()),
    }
    for layer, boxes in (extra or {}).items():
        shapes.setdefault(layer, []).extend(boxes)
    return shapes


def pin_labels(boxes=PIN_BOXES):
    return {METAL2_PIN: [(name, *centre(box)) for name, box in boxes.items()]}


def run(tmp_path, gds, top="okepor"):
    lef = tmp_path / "out" / "okepor.lef"
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), top, str(lef)],
                            capture_output=True, text=True)
    return result.returncode, lef.read_text() if lef.exists() else "", result.stderr


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def rects(text):
    return [tuple(float(value) for value in match.split())
            for match in re.findall(r"RECT ([-\d. ]+) ;", text)]


def area(boxes):
    return sum((right - left) * (top - bottom) for left, bottom, right, top in boxes)


def test_size_pins_and_obstructions(tmp_path):
    gds = write_gds(tmp_path / "core.gds", core_shapes(), labels=pin_labels())
    code, lef, stderr = run(tmp_path, gds)
    assert code == 0, stderr
    assert lef.splitlines()[0].startswith("# written by layout/okepor_lef.py")
    assert "SIZE 20 BY 10 ;" in lef
    for name, box in PIN_BOXES.items():
        pin = section(lef, f"PIN {name}\n", f"END {name}")
        assert "LAYER Metal2 ;" in pin
        assert rects(pin) == [box]
    assert "USE POWER" in section(lef, "PIN vdd\n", "END vdd")
    assert "USE GROUND" in section(lef, "PIN vss\n", "END vss")
    for name in ("reset_n", "por", "bod_n"):
        assert "DIRECTION OUTPUT" in section(lef, f"PIN {name}\n", f"END {name}")

    obstructions = section(lef, "  OBS", "END okepor")
    assert "LAYER Metal1 ;" in obstructions and "LAYER Metal2 ;" in obstructions
    assert "Metal3" not in obstructions
    metal1 = rects(section(obstructions, "LAYER Metal1", "LAYER Metal2"))
    metal2 = rects(obstructions[obstructions.index("LAYER Metal2"):])
    assert metal1 == [CORE]
    assert abs(area(metal2) - (200 - len(PIN_BOXES) * 0.09)) < 1e-9


def test_labels_moved_move_the_pins(tmp_path):
    # vdd and vss labels exchanged: each pin must follow its own label
    swapped = dict(PIN_BOXES, vdd=PIN_BOXES["vss"], vss=PIN_BOXES["vdd"])
    gds = write_gds(tmp_path / "swapped.gds", core_shapes(), labels=pin_labels(swapped))
    code, lef, _ = run(tmp_path, gds)
    assert code == 0
    assert rects(section(lef, "PIN vdd\n", "END vdd")) == [PIN_BOXES["vss"]]
    assert rects(section(lef, "PIN vss\n", "END vss")) == [PIN_BOXES["vdd"]]


def test_higher_metal_gets_an_obstruction(tmp_path):
    gds = write_gds(tmp_path / "metal3.gds", core_shapes({METAL3: [(5, 5, 6, 9)]}), labels=pin_labels())
    code, lef, _ = run(tmp_path, gds)
    assert code == 0
    assert rects(section(lef, "LAYER Metal3 ;", "END okepor")) == [CORE]


def test_missing_pin_label_fails(tmp_path):
    labels = pin_labels({name: box for name, box in PIN_BOXES.items() if name != "reset_n"})
    code, lef, stderr = run(tmp_path, write_gds(tmp_path / "two.gds", core_shapes(), labels=labels))
    assert code != 0 and lef == ""
    assert "reset_n" in stderr


def test_label_without_pin_shape_fails(tmp_path):
    labels = pin_labels()
    labels[METAL2_PIN][0] = ("vss", 8, 8)
    code, lef, stderr = run(tmp_path, write_gds(tmp_path / "bare.gds", core_shapes(), labels=labels))
    assert code != 0 and lef == ""
    assert "vss" in stderr


def test_unknown_pin_label_fails(tmp_path):
    labels = pin_labels()
    labels[METAL2_PIN].append(("enable", 10.5, 5.5))
    shapes = core_shapes({METAL2_PIN: [(10, 5, 11, 6)]})
    code, lef, stderr = run(tmp_path, write_gds(tmp_path / "extra.gds", shapes, labels=labels))
    assert code != 0 and lef == ""
    assert "enable" in stderr


def test_pin_off_the_drawn_metal_fails(tmp_path):
    shapes = core_shapes()
    shapes[METAL2] = [(10, 5, 12, 6)]
    code, lef, _ = run(tmp_path, write_gds(tmp_path / "floating.gds", shapes, labels=pin_labels()))
    assert code != 0 and lef == ""


def test_core_away_from_the_origin_fails(tmp_path):
    shapes = core_shapes()
    shapes[METAL1] = [(1, 1, 20, 10)]
    shapes[METAL2_PIN] = [(box[0], 1, box[2], 1.3) for box in PIN_BOXES.values()]
    shapes[METAL2] = [(box[0], 1, box[2], 2) for box in PIN_BOXES.values()]
    labels = {METAL2_PIN: [(name, centre(box)[0], 1.15) for name, box in PIN_BOXES.items()]}
    code, lef, stderr = run(tmp_path, write_gds(tmp_path / "shifted.gds", shapes, labels=labels))
    assert code != 0 and lef == ""
    assert "origin" in stderr


def test_missing_garbled_or_wrong_top(tmp_path):
    code, lef, _ = run(tmp_path, tmp_path / "none.gds")
    assert code != 0 and lef == ""
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    code, lef, _ = run(tmp_path, garbled)
    assert code != 0 and lef == ""
    gds = write_gds(tmp_path / "core.gds", core_shapes(), labels=pin_labels())
    code, lef, stderr = run(tmp_path, gds, top="nokit")
    assert code != 0 and lef == ""
    assert "nokit" in stderr
