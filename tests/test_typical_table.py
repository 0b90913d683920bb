import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import typical_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = (CASES / "limits_small.toml").read_text()


def test_reads_the_row_figures():
    text = typical_table.table(["hyst", "idd"], CASES / "typical_logs", LIMITS)
    rows = text.splitlines()[1:]
    assert len(rows) == 2
    assert rows[0].split() == ["hyst", "width_mv", "34.753"]
    assert rows[1].split() == ["idd", "idd_ua", "2.1479"]


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="width_mv"):
        typical_table.table(["hyst"], CASES / "typical_logs_garbled", LIMITS)


def test_log_of_another_corner_fails():
    with pytest.raises(ValueError, match="no figures"):
        typical_table.table(["idd"], CASES / "typical_logs_garbled", LIMITS)


def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        typical_table.table(["trip"], CASES / "typical_logs", LIMITS)


def test_own_rows_join_the_locked_ones():
    figures = typical_table.row_figures(typical_table.LIMITS.read_text(), typical_table.OWN.read_text())
    assert figures["trip"][:3] == ["rise_v", "bod_rise_v", "bod_margin_mv"]
    assert figures["bod_hyst"] == ["width_mv"]
    assert figures["function"] == ["ok", "order_ok"]
