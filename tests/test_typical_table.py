import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import typical_table  # noqa: E402

LIMITS = """
[[spec]]
name = "hysteresis"
figure = "hyst.width_mv"
[[spec]]
name = "supply_current"
figure = "idd.idd_ua"
[[spec]]
name = "supply_current_stretch"
figure = "idd.idd_ua"
"""


def write(folder, bench, text):
    (folder / f"{bench}.log").write_text(text)


def test_reads_the_row_figures(tmp_path):
    write(tmp_path, "hyst", "hyst typical: rise_v=0.883, fall_v=0.848, width_mv=34.753\nrow hysteresis, met\n")
    write(tmp_path, "idd", "idd typical: idd_mean=-2.1479e-06, idd_ua=2.1479\n")
    text = typical_table.table(["hyst", "idd"], tmp_path, LIMITS)
    rows = text.splitlines()[1:]
    assert len(rows) == 2
    assert rows[0].split() == ["hyst", "width_mv", "34.753"]
    assert rows[1].split() == ["idd", "idd_ua", "2.1479"]


def test_missing_figure_fails(tmp_path):
    write(tmp_path, "hyst", "hyst typical: rise_v=0.883, fall_v=0.848\n")
    with pytest.raises(ValueError, match="width_mv"):
        typical_table.table(["hyst"], tmp_path, LIMITS)


def test_garbled_log_fails(tmp_path):
    write(tmp_path, "idd", "idd slow: idd_ua=2.1\nngspice: fatal error\n")
    with pytest.raises(ValueError, match="no figures"):
        typical_table.table(["idd"], tmp_path, LIMITS)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        typical_table.table(["idd"], tmp_path, LIMITS)
