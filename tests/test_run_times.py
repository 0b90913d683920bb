import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import run_times  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_mean_longest_and_total():
    assert run_times.summary(CASES / "trip_runs") == (2, 2.0, 3.0, 4.0)


def test_longest_whatever_the_order(tmp_path):
    for name, source in (("a", "slow"), ("b", "fast")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text((CASES / "trip_runs" / source / "run.log").read_text())
    assert run_times.summary(tmp_path)[2] == 3.0


def test_control_block_run_gives_its_analysis_time(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.log").write_text("bod_margin_mv = 7.3e+01\nTotal analysis time (seconds) = 18.5\n")
    assert run_times.summary(tmp_path) == (1, 18.5, 18.5, 18.5)


def test_run_without_time_fails():
    with pytest.raises(ValueError, match="no elapsed time"):
        run_times.summary(CASES / "trip_runs_broken")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.summary(tmp_path)
