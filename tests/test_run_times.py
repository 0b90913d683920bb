import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import run_times  # noqa: E402

LOG = "Doing analysis at TEMP = 27.000000\nTotal analysis time (seconds) = {0}\nTotal elapsed time (seconds) = {1}\n"


def make_run(folder, name, text):
    (folder / name).mkdir()
    (folder / name / "run.log").write_text(text)


def test_mean_and_longest(tmp_path):
    make_run(tmp_path, "a", LOG.format(0.5, 1.0))
    make_run(tmp_path, "b", LOG.format(2.0, 3.0))
    count, mean, longest, total = run_times.summary(tmp_path)
    assert (count, mean, longest, total) == (2, 2.0, 3.0, 4.0)


def test_longest_in_either_order(tmp_path):
    make_run(tmp_path, "a", LOG.format(2.0, 3.0))
    make_run(tmp_path, "b", LOG.format(0.5, 1.0))
    assert run_times.summary(tmp_path)[2] == 3.0


def test_run_without_time_fails(tmp_path):
    make_run(tmp_path, "a", LOG.format(0.5, 1.0))
    make_run(tmp_path, "b", "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(ValueError, match="no elapsed time"):
        run_times.summary(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_times.summary(tmp_path)
