from pathlib import Path

import klayout.db as db
import pytest

from gds_cases import run_check, write_gds

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "lu_check.py"
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE = [(0, 0, 2, 10)]


def run(path, top="okepor"):
    return run_check(SCRIPT, path, top)


def test_active_beside_tie_is_clean(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", {ACTIV: TIE + [(3, 2, 10, 4)], PSD: TIE})
    code, figures, _ = run(gds)
    assert code == 0
    assert figures["lu_violations"] == 0
    assert figures["lu_worst_excess_um"] == 0


def test_long_active_with_tie_at_one_end(tmp_path):
    # the kit's deck passes this one, because part of the active lies near the tie
    gds = write_gds(tmp_path / "long.gds", {ACTIV: TIE + [(3, 2, 80, 4)], PSD: TIE})
    code, figures, stderr = run(gds)
    assert code == 0
    assert figures["lu_violations"] == 1
    assert abs(figures["lu_worst_excess_um"] - 58.0) < 0.005
    assert "LU.b" in stderr


def test_active_inside_nwell_is_not_checked(tmp_path):
    shapes = {ACTIV: TIE + [(3, 2, 10, 4), (3, 20, 80, 22)], PSD: TIE,
              NWELL: [(2.5, 19, 81, 23)]}
    code, figures, _ = run(write_gds(tmp_path / "nwell.gds", shapes))
    assert code == 0
    assert figures["lu_violations"] == 0


def test_known_excess_and_area(tmp_path):
    # tie in a placed child cell, active ending 38 um from it: 18 um x 2 um beyond the reach
    gds = write_gds(tmp_path / "known.gds", {ACTIV: [(103, 52, 140, 54)]},
                    child_shapes={ACTIV: TIE, PSD: TIE}, child_at=(100, 50))
    code, figures, _ = run(gds)
    assert code == 0
    assert figures["lu_violations"] == 1
    assert abs(figures["lu_worst_area_um2"] - 36.0) < 0.01
    assert abs(figures["lu_worst_excess_um"] - 18.0) < 0.005


@pytest.mark.parametrize("end, violations", [(22.0, 0), (22.005, 1)])
def test_reach_ends_at_exactly_20_um(tmp_path, end, violations):
    gds = write_gds(tmp_path / "edge.gds", {ACTIV: TIE + [(3, 2, end, 4)], PSD: TIE})
    code, figures, _ = run(gds)
    assert code == 0
    assert figures["lu_violations"] == violations


def test_diagonal_distance_is_euclidean(tmp_path):
    # near corners 15 um apart on each axis (21.2 um), which a square grow of 20 um would cover
    gds = write_gds(tmp_path / "diagonal.gds", {ACTIV: [(0, 0, 1, 1), (16, 16, 17, 17)], PSD: [(0, 0, 1, 1)]})
    code, figures, _ = run(gds)
    assert code == 0
    assert figures["lu_violations"] == 1
    assert abs(figures["lu_worst_excess_um"] - (2 ** 0.5 * 16 - 20)) < 0.005


def test_missing_file_fails(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.gds")
    assert code != 0 and not figures
    assert "no such file" in stderr


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, damage):
    garbled = write_gds(tmp_path / "garbled.gds", {ACTIV: TIE + [(3, 2, 80, 4)], PSD: TIE})
    if damage == "text":
        garbled.write_text("this is not a layout\n")
    else:
        garbled.write_bytes(garbled.read_bytes()[:200])
    code, figures, stderr = run(garbled)
    assert code != 0 and not figures
    assert "cannot read" in stderr


def test_missing_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", {ACTIV: [(3, 2, 10, 4)]})
    code, figures, stderr = run(gds, top="other")
    assert code != 0 and not figures
    assert "no cell named other" in stderr


def test_layout_without_nplus_fails(tmp_path):
    gds = write_gds(tmp_path / "ties.gds", {ACTIV: TIE, PSD: TIE})
    code, figures, stderr = run(gds)
    assert code != 0 and not figures
    assert "no N+ active" in stderr
