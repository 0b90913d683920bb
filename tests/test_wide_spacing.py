import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gds_cases import run_check, write_gds

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "wide_spacing.py"
sys.path.insert(0, str(SCRIPT.parent))
import wide_spacing  # noqa: E402

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)


def run(path, top="okepor"):
    return run_check(SCRIPT, path, top)


def pair(width, space, run, neighbour=0.2, length=20.0):
    # a wide line along x and a neighbour above it that faces it over the run
    return [(0, 0, length, width), (5, width + space, 5 + run, width + space + neighbour)]


def violations(tmp_path, layer, boxes):
    code, figures, stderr = run(write_gds(tmp_path / "case.gds", {layer: boxes}))
    assert code == 0, stderr
    return figures


# Metal1, M1.e: 0.22 um beside a line wider than 0.3 um over a run above 1 um

@pytest.mark.parametrize("space, count", [(0.215, 1), (0.22, 0), (0.225, 0)])
def test_metal1_space(tmp_path, space, count):
    figures = violations(tmp_path, METAL1, pair(0.5, space, 5.0))
    assert figures["metal1_violations"] == count
    assert figures["wide_violations"] == count


# one grid step over a threshold already counts, as in the kit's deck
@pytest.mark.parametrize("width, count", [(0.3, 0), (0.301, 1), (0.305, 1)])
def test_metal1_width(tmp_path, width, count):
    figures = violations(tmp_path, METAL1, pair(width, 0.2, 5.0))
    assert figures["metal1_violations"] == count


@pytest.mark.parametrize("run_length, count", [(0.995, 0), (1.0, 0), (1.001, 1), (1.005, 1)])
def test_metal1_run(tmp_path, run_length, count):
    figures = violations(tmp_path, METAL1, pair(0.5, 0.2, run_length))
    assert figures["metal1_violations"] == count


def test_metal1_worst_and_location(tmp_path):
    figures = violations(tmp_path, METAL1, pair(0.5, 0.2, 5.0))
    assert abs(figures["wide_worst_shortfall_um"] - 0.02) < 1e-6
    code, _, stderr = run(tmp_path / "case.gds")
    assert "M1.e: 0.200 um over a run of 5.000 um from (5.000, 0.500) to (10.000, 0.700)" in stderr
    assert "worst is M1.e" in stderr and "(7.500, 0.600)" in stderr


@pytest.mark.parametrize("space, count", [(0.595, 1), (0.6, 0)])
def test_metal1_beside_very_wide_line(tmp_path, space, count):
    # M1.f: 0.6 um beside a line wider than 10 um over a run above 10 um
    figures = violations(tmp_path, METAL1, pair(12.0, space, 12.0, length=30.0))
    assert figures["metal1_violations"] == count


# a middle metal, Mn.e and Mn.f on Metal3

@pytest.mark.parametrize("space, count", [(0.235, 1), (0.24, 0), (0.245, 0)])
def test_metal3_space(tmp_path, space, count):
    figures = violations(tmp_path, METAL3, pair(0.5, space, 5.0))
    assert figures["metal3_violations"] == count


@pytest.mark.parametrize("width, count", [(0.39, 0), (0.395, 1)])
def test_metal3_width(tmp_path, width, count):
    figures = violations(tmp_path, METAL3, pair(width, 0.22, 5.0))
    assert figures["metal3_violations"] == count


@pytest.mark.parametrize("run_length, count", [(1.0, 0), (1.005, 1)])
def test_metal3_run(tmp_path, run_length, count):
    figures = violations(tmp_path, METAL3, pair(0.5, 0.22, run_length))
    assert figures["metal3_violations"] == count


@pytest.mark.parametrize("space, count", [(0.595, 1), (0.6, 0)])
def test_metal3_very_wide_space(tmp_path, space, count):
    figures = violations(tmp_path, METAL3, pair(12.0, space, 12.0, length=30.0))
    assert figures["metal3_violations"] == count


@pytest.mark.parametrize("width, count", [(10.0, 0), (10.005, 1)])
def test_metal3_very_wide_width(tmp_path, width, count):
    # 0.5 um clears Mn.e, so only Mn.f can count
    figures = violations(tmp_path, METAL3, pair(width, 0.5, 12.0, length=30.0))
    assert figures["metal3_violations"] == count


@pytest.mark.parametrize("run_length, count", [(10.0, 0), (10.005, 1)])
def test_metal3_very_wide_run(tmp_path, run_length, count):
    figures = violations(tmp_path, METAL3, pair(12.0, 0.5, run_length, length=30.0))
    assert figures["metal3_violations"] == count
    assert figures["wide_worst_shortfall_um"] == pytest.approx(0.1 * count, abs=1e-6)


def test_metal3_both_rules(tmp_path):
    # 0.2 um beside a 12 um line over 12 um breaks Mn.e and Mn.f
    figures = violations(tmp_path, METAL3, pair(12.0, 0.2, 12.0, length=30.0))
    assert figures["metal3_violations"] == 2
    assert abs(figures["wide_worst_shortfall_um"] - 0.4) < 1e-6


@pytest.mark.parametrize("layer, name", [(METAL2, "metal2"), (METAL4, "metal4"), (METAL5, "metal5")])
def test_each_middle_metal_on_its_layer(tmp_path, layer, name):
    figures = violations(tmp_path, layer, pair(0.5, 0.22, 5.0))
    assert figures[f"{name}_violations"] == 1
    assert figures["wide_violations"] == 1


# TopMetal2, TM2.bR: 5 um beside a line wider than 5 um over a run above 50 um

@pytest.mark.parametrize("space, count", [(4.995, 1), (5.0, 0)])
def test_topmetal2_space(tmp_path, space, count):
    figures = violations(tmp_path, TOPMETAL2, pair(6.0, space, 60.0, neighbour=2.0, length=80.0))
    assert figures["topmetal2_violations"] == count


@pytest.mark.parametrize("width, count", [(5.0, 0), (5.005, 1)])
def test_topmetal2_width(tmp_path, width, count):
    figures = violations(tmp_path, TOPMETAL2, pair(width, 4.0, 60.0, neighbour=2.0, length=80.0))
    assert figures["topmetal2_violations"] == count


@pytest.mark.parametrize("run_length, count", [(50.0, 0), (50.005, 1)])
def test_topmetal2_run(tmp_path, run_length, count):
    figures = violations(tmp_path, TOPMETAL2, pair(6.0, 4.0, run_length, neighbour=2.0, length=80.0))
    assert figures["topmetal2_violations"] == count


def test_topmetal2_inductor_is_left_out(tmp_path):
    shapes = {TOPMETAL2: pair(6.0, 4.0, 60.0, neighbour=2.0, length=80.0), IND: [(-1, -1, 81, 7)]}
    code, figures, stderr = run(write_gds(tmp_path / "ind.gds", shapes))
    assert code == 0, stderr
    assert figures["topmetal2_violations"] == 0


# how the run is read

def test_jogged_neighbour_is_one_run(tmp_path):
    # two 0.8 um stretches at 0.20 and 0.21 um make a 1.6 um run; the kit's deck takes two 0.8 um runs
    boxes = [(0, 0, 20, 0.5), (5, 0.7, 5.8, 0.9), (5.8, 0.71, 6.6, 0.91)]
    figures = violations(tmp_path, METAL1, boxes)
    assert figures["metal1_violations"] == 1
    assert abs(figures["wide_worst_shortfall_um"] - 0.02) < 1e-6


def test_separate_neighbours_are_separate_runs(tmp_path):
    boxes = [(0, 0, 20, 0.5), (5, 0.7, 5.8, 0.9), (6.0, 0.7, 6.8, 0.9)]
    figures = violations(tmp_path, METAL1, boxes)
    assert figures["metal1_violations"] == 0


def test_vertical_lines(tmp_path):
    boxes = [(0, 0, 0.5, 20), (0.7, 5, 0.9, 6.5)]
    figures = violations(tmp_path, METAL1, boxes)
    assert figures["metal1_violations"] == 1


def test_corner_to_corner_has_no_run(tmp_path):
    boxes = [(0, 0, 5, 0.5), (5.1, 0.6, 10, 0.8)]
    figures = violations(tmp_path, METAL1, boxes)
    assert figures["metal1_violations"] == 0


def test_shapes_in_a_placed_cell(tmp_path):
    gds = write_gds(tmp_path / "child.gds", {METAL1: [(100, 50.7, 105, 50.9)]},
                    child_shapes={METAL1: [(0, 0, 20, 0.5)]}, child_at=(95, 50))
    code, figures, stderr = run(gds)
    assert code == 0, stderr
    assert figures["metal1_violations"] == 1


# failures

def test_missing_file_fails(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.gds")
    assert code != 0 and not figures
    assert "no such file" in stderr


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, damage):
    garbled = write_gds(tmp_path / "garbled.gds", {METAL1: pair(0.5, 0.2, 5.0)})
    if damage == "text":
        garbled.write_text("this is not a layout\n")
    else:
        garbled.write_bytes(garbled.read_bytes()[:200])
    code, figures, stderr = run(garbled)
    assert code != 0 and not figures
    assert "cannot read" in stderr


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", {METAL1: pair(0.5, 0.3, 5.0)})
    code, figures, stderr = run(gds, top="other")
    assert code != 0 and not figures
    assert "no cell named other" in stderr


def test_layout_without_metal_fails(tmp_path):
    gds = write_gds(tmp_path / "poly.gds", {(5, 0): [(0, 0, 1, 1)]})
    code, figures, stderr = run(gds)
    assert code != 0 and not figures
    assert "no metal" in stderr


# the script's layers and thresholds against the kit's own files

def kit_tech():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def test_thresholds_are_the_kits():
    rules = json.loads((kit_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
    for rule in wide_spacing.RULES:
        key = keys.get(rule.name) or re.sub(r"M\d\.", "Mn_", rule.name)
        assert (rule.space, rule.width, rule.run) == (rules[key], rules[f"{key}_w"], rules[f"{key}_cr"]), rule.name


def test_layers_are_the_kits():
    drawing = {}
    for line in (kit_tech() / "sg13g2.map").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[1].startswith("NET"):
            drawing[fields[0]] = (int(fields[2]), int(fields[3]))
    names = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
             "metal5": "Metal5", "topmetal2": "TopMetal2"}
    for rule in wide_spacing.RULES:
        assert rule.layer == drawing[names[rule.metal]], rule.name
